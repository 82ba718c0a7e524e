# helpers shared by the generator tests

# files of every view that a build of the cell would write
proc views_of {cell} {
    set paths {}
    foreach {folder suffix} {mag mag gds gds spice spice xschem sym} {
        lappend paths [file join $elaprim::build $folder $cell.$suffix]
    }
    return $paths
}

proc any_view_of {cell} {
    foreach path [views_of $cell] {
        if {[file exists $path]} {
            return 1
        }
    }
    return 0
}

# Runs a generator on a bad dict; returns the error text, and fails the
# test if the build succeeded or left any view behind.
proc bad_dict {generator cell params} {
    foreach path [views_of $cell] {
        file delete $path
    }
    if {![catch {elaprim::$generator $cell $params} message]} {
        return "built although the dict is bad"
    }
    if {[any_view_of $cell]} {
        return "left a view behind: $message"
    }
    return $message
}

# port names of the subcircuit in build order
proc subcircuit_ports {cell} {
    set channel [open [file join $elaprim::build spice $cell.spice]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        error "no .subckt line for $cell"
    }
    return [string trim $ports]
}

# port labels of the written layout, in port index order
proc layout_ports {cell} {
    set channel [open [file join $elaprim::build mag $cell.mag]]
    set text [read $channel]
    close $channel
    set found {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^[fr]?label \S+ .* (\S+)$} $line -> name]} {
            continue
        }
        if {[regexp {^port (\d+) } $line -> index] && $name ne ""} {
            lappend found [list $index $name]
            set name ""
        }
    }
    return [lmap pair [lsort -integer -index 0 $found] {lindex $pair 1}]
}

# EXTBlock over every resistor and no nSD over an rppd body, read from the GDS
proc gds_layers_ok {cell} {
    set script [file join $::root tests gds_layers.py]
    return [exec [elaprim::configure -python] $script [file join $elaprim::build gds $cell.gds]]
}
