package provide elaprim 0.1

namespace eval elaprim {
    variable library [file dirname [file normalize [info script]]]
    # set by configure, or found when the first view is written
    variable build ""
    variable python ""
    variable grid 0.005
    # parameter sets, keyed by cell name: {generator dict}
    variable sets [dict create]
}

# errors

# Every error raised for a bad dict names the generator and the key, so that the
# build log points at the line of cells/*.tcl to mend.
proc elaprim::fail {generator key message} {
    return -code error -errorcode [list ELAPRIM $generator $key] \
        "$generator: key '$key': $message"
}

# settings

proc elaprim::configure {args} {
    variable build
    variable python
    set known {-build -python}
    if {[llength $args] == 0} {
        return [dict create -build [build_folder] -python [python_command]]
    }
    if {[llength $args] == 1 && [lindex $args 0] in $known} {
        return [expr {[lindex $args 0] eq "-build" ? [build_folder] : [python_command]}]
    }
    # every value is checked before any is taken
    set folder $build
    set command $python
    for {set i 0} {$i < [llength $args]} {incr i 2} {
        set option [lindex $args $i]
        if {$option ni $known} {
            error "elaprim: configure: unknown option '$option' (known: [join $known {, }])"
        }
        if {$i + 1 == [llength $args]} {
            error "elaprim: configure: option '$option' has no value"
        }
        set value [lindex $args $i+1]
        if {$option eq "-build"} {
            set folder [check_folder $value]
        } else {
            set problem [python_problem $value]
            if {$problem ne ""} {
                error "elaprim: configure: python '$value' cannot import klayout.db: $problem"
            }
            set command $value
        }
    }
    set build $folder
    set python $command
    return
}

proc elaprim::check_folder {name} {
    if {$name eq ""} {
        error "elaprim: the build folder is named by an empty string"
    }
    set folder [file normalize $name]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        error "elaprim: build folder '$name' is a file, not a folder"
    }
    return $folder
}

# build/ in the working folder unless configure named another, fixed at the
# first view so that a later cd does not split the views
proc elaprim::build_folder {} {
    variable build
    if {$build eq ""} {
        set build [check_folder build]
    }
    return $build
}

# The python that fixes the GDS is looked for at the first view and not when
# the package loads, since a start of python with KLayout takes a fraction
# of a second.
proc elaprim::python_command {} {
    variable python
    global env
    if {$python ne ""} {
        return $python
    }
    set named [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
    if {$named ne ""} {
        set named_problem [python_problem $named]
        if {$named_problem eq ""} {
            set python $named
            return $python
        }
    }
    set problem [python_problem python3]
    if {$problem eq ""} {
        set python python3
        return $python
    }
    set advice "Set PYTHON_EXE or call elaprim::configure -python."
    if {$named eq ""} {
        error "elaprim: PYTHON_EXE is not set, and python3 cannot import klayout.db ($problem). $advice"
    }
    error "elaprim: neither PYTHON_EXE '$named' ($named_problem) nor python3 ($problem)\
        can import klayout.db. $advice"
}

# the last line of the reason why a command cannot import klayout.db, or nothing
proc elaprim::python_problem {command} {
    if {$command eq ""} {
        return "the name is empty"
    }
    if {![catch {exec $command -c "import klayout.db" </dev/null 2>@1} output]} {
        return ""
    }
    set lines {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line ni {"" "child process exited abnormally"}} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        return "it exits with an error"
    }
    return [lindex $lines end]
}

# dict checking

proc elaprim::ongrid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc elaprim::isnumber {value} {
    return [string is double -strict $value]
}

proc elaprim::check_length {generator key value min max} {
    if {![isnumber $value]} {
        fail $generator $key "'$value' is not a length in um"
    }
    if {![ongrid $value]} {
        fail $generator $key "$value um is off the 5 nm grid"
    }
    if {$value < $min - 1e-9 || $value > $max + 1e-9} {
        fail $generator $key "$value um is outside $min to $max um"
    }
}

# Checks shared by the MOS generators. The kit's hv devices start at l 0.45
# um (nmos) and 0.4 um (pmos), and Magic's SG13G2 fet generator draws widths
# and lengths in 10 nm steps, so a 5 nm step would leave layout and netlist
# 5 nm apart. A ring ties the bulk, so its kind follows the device type.
proc elaprim::check_fet {generator params} {
    set type [dict get $params type]
    set minimum [dict get {nmos 0.45 pmos 0.4} $type]
    set l [dict get $params l]
    if {$l < $minimum - 1e-9} {
        fail $generator l "$l um is under $minimum um, the shortest sg13_hv_$type"
    }
    foreach key {w l} {
        set value [dict get $params $key]
        set steps [expr {$value / 0.01}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail $generator $key "$value um is not on the 10 nm grid of the kit's MOS generator"
        }
    }
    set ring [dict get $params ring]
    set well [dict get {nmos ptap pmos ntap} $type]
    if {$ring ni [list none $well]} {
        fail $generator ring "'$ring' does not tie the bulk of $type devices (none or $well)"
    }
}

proc elaprim::check_int {generator key value min max} {
    if {![string is integer -strict $value]} {
        fail $generator $key "'$value' is not a whole number"
    }
    if {$value < $min || $value > $max} {
        fail $generator $key "$value is outside $min to $max"
    }
}

# A spec is a list of {key default kind arguments...}. The kinds are
# length (min max, um on the grid), int (min max), choice (values), size
# ({w l} with wmin wmax lmin lmax) and list (checked by the generator).
proc elaprim::params {generator spec params} {
    if {[catch {dict size $params}]} {
        fail $generator dict "the parameters are not a dict of key and value"
    }
    set known {}
    set result [dict create]
    foreach entry $spec {
        lassign $entry key default
        lappend known $key
        dict set result $key $default
    }
    dict for {key value} $params {
        if {$key ni $known} {
            fail $generator $key "unknown key (known: [join [lsort $known] {, }])"
        }
        dict set result $key $value
    }
    foreach entry $spec {
        set key [lindex $entry 0]
        set kind [lindex $entry 2]
        set value [dict get $result $key]
        switch -- $kind {
            length {
                lassign [lrange $entry 3 end] min max
                check_length $generator $key $value $min $max
            }
            int {
                lassign [lrange $entry 3 end] min max
                check_int $generator $key $value $min $max
            }
            choice {
                set values [lindex $entry 3]
                if {$value ni $values} {
                    fail $generator $key "'$value' is not one of: [join $values {, }]"
                }
            }
            size {
                lassign [lindex $entry 3] wmin wmax lmin lmax
                if {[llength $value] != 2} {
                    fail $generator $key "'$value' is not a pair {w l}"
                }
                lassign $value w l
                check_length $generator "$key w" $w $wmin $wmax
                check_length $generator "$key l" $l $lmin $lmax
            }
            list {}
            default {
                error "elaprim: spec of $generator has an unknown kind '$kind'"
            }
        }
    }
    return $result
}

# parameter sets

proc elaprim::define {generator name params} {
    variable sets
    set cell ${generator}_$name
    if {[dict exists $sets $cell]} {
        error "elaprim: set '$name' of $generator is defined twice"
    }
    dict set sets $cell [list $generator $params]
    return $cell
}

proc elaprim::cells {{generator *}} {
    variable sets
    set result {}
    dict for {cell entry} $sets {
        if {[string match $generator [lindex $entry 0]]} {
            lappend result $cell
        }
    }
    return $result
}

proc elaprim::build {cell} {
    variable sets
    if {![dict exists $sets $cell]} {
        error "elaprim: no parameter set makes cell '$cell'"
    }
    lassign [dict get $sets $cell] generator params
    return [$generator $cell $params]
}

# views

proc elaprim::spice_value {value} {
    return [format %.4gu $value]
}

# instances: list of {name nodes model parameters}, the parameters a dict
# of SPICE values in um for lengths
proc elaprim::spice_text {cell ports instances} {
    set lines [list "* $cell, written by elaprim from its parameter set" \
        ".subckt $cell [join $ports]"]
    foreach instance $instances {
        lassign $instance name nodes model parameters
        set text "X$name [join $nodes] $model"
        dict for {key value} $parameters {
            append text " $key=$value"
        }
        lappend lines $text
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}

# ports: list of {name direction} in subcircuit order; outputs on the right,
# the others on the left. sim_pinnumber keeps @pinlist in subcircuit order
# whatever the side. The symbol is a primitive, so that xschem writes the
# instance line and leaves the subcircuit to the generator's SPICE file.
proc elaprim::symbol_text {cell ports} {
    set rows [dict create left 0 right 0]
    set pins {}
    set number 1
    foreach port $ports {
        lassign $port name direction
        set side [expr {$direction eq "out" ? "right" : "left"}]
        set y [expr {20 * [dict get $rows $side]}]
        dict incr rows $side
        if {$side eq "left"} {
            lappend pins "L 4 -80 $y -60 $y \{\}" \
                "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] \{name=$name dir=$direction sim_pinnumber=$number\}" \
                "T \{$name\} -55 [expr {$y - 6}] 0 0 0.15 0.15 \{\}"
        } else {
            lappend pins "L 4 60 $y 80 $y \{\}" \
                "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] \{name=$name dir=$direction sim_pinnumber=$number\}" \
                "T \{$name\} 55 [expr {$y - 6}] 0 1 0.15 0.15 \{\}"
        }
        incr number
    }
    set height [expr {20 * max([dict get $rows left], [dict get $rows right], 1)}]
    set lines [list "v \{xschem version=3.4.5 file_version=1.2\}" "G \{\}" \
        "K \{type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}" \
        "V \{\}" "S \{\}" "E \{\}" \
        "P 4 5 -60 -20 60 -20 60 $height -60 $height -60 -20 \{\}" \
        "T \{@symname\} -50 -40 0 0 0.25 0.25 \{\}" \
        "T \{@name\} -50 [expr {$height + 5}] 0 0 0.2 0.2 \{\}"]
    return "[join [concat $lines $pins] \n]\n"
}

proc elaprim::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
