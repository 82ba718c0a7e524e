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

# Counts the separate tap strips of a built cell, scanning the tap contact
# area's box in y at 0.2 um steps, less than a strip's 0.6 um height.
proc tap_strips {cell type} {
    set tap [dict get {nmos ptapc pmos ntapc} $type]
    set here [pwd]
    cd [file join $elaprim::build mag]
    try {
        load $cell
    } finally {
        cd $here
    }
    select top cell
    select clear
    select area $tap
    lassign [select bbox] x0 y0 x1 y1
    set strips 0
    set inside 0
    for {set y $y0} {$y <= $y1} {set y [expr {$y + 0.2}]} {
        box [format %.3fum $x0] [format %.3fum $y] [format %.3fum [expr {$x0 + 0.05}]] \
            [format %.3fum [expr {$y + 0.05}]]
        select clear
        select area $tap
        set found [expr {[llength [lindex [what -list] 0]] > 0}]
        if {$found && !$inside} {
            incr strips
        }
        set inside $found
    }
    select clear
    return $strips
}
