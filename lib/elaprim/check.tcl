# Magic does not set its exit status from a failed script, so every error
# is caught here and turned into exit 1.

namespace eval check {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable findings 0
    variable checked 0
    # internal units per um and lambda
    variable per_micron 200
    variable per_lambda 2
    variable scratch ""
    variable saved 0
    # generators with and without groups
    variable grouped {resarray caparray mirror diffpair}
    variable ungrouped {guardring}
    # layers traced, by ring kind
    variable ring_layers {
        ptap {diffusion ptap,ptapc,hvptap,hvptapc contact ptapc,hvptapc metal1 allm1}
        ntap {diffusion ntap,ntapc,hvntap,hvntapc contact ntapc,hvntapc metal1 allm1}
    }
    # centroid tolerance, nm
    variable tolerance 5.0
}

# output

proc check::say {text} {
    puts "check-layout: $text"
}

proc check::count {number noun} {
    return "$number $noun[expr {$number == 1 ? {} : {s}}]"
}

proc check::finding {cell rule text} {
    variable findings
    incr findings
    say "$cell: $rule: $text"
}

# units

proc check::read_scale {} {
    variable per_micron
    variable per_lambda
    if {[tech name] ne "ihp-sg13g2"} {
        error "Magic runs with technology '[tech name]'; start it with the kit's rcfile"
    }
    box 0um 0um 1um 1um
    units internal
    set per_micron [lindex [box values] 2]
    units lambda
    set per_lambda [expr {$per_micron / [lindex [box values] 2]}]
    units microns
    if {$per_micron <= 0 || $per_lambda <= 0} {
        error "cannot read Magic's units ($per_micron per um, $per_lambda per lambda)"
    }
}

proc check::internal {microns} {
    variable per_micron
    return [expr {round($microns * $per_micron)}]
}

proc check::microns {internal} {
    variable per_micron
    return [format %.4f [expr {double($internal) / $per_micron}]]
}

proc check::box_at {x0 y0 x1 y1} {
    variable per_micron
    box {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.4fum [expr {double($v) / $per_micron}]}]
}

# layout files

# Magic reads a missing or garbled file as a new empty cell with only a
# warning, so the file is judged here before Magic loads it.
proc check::file_problem {path} {
    if {![file exists $path]} {
        return "missing"
    }
    if {[catch {open $path r} channel]} {
        return "unreadable"
    }
    set text [read $channel]
    close $channel
    set lines [lsearch -all -inline -not -exact [split $text \n] ""]
    if {[lindex $lines 0] ne "magic"} {
        return "unreadable: not a Magic layout"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        return "unreadable: ends before '<< end >>'"
    }
    return ""
}

proc check::property_of {key} {
    if {[catch {property $key} value]} {
        return ""
    }
    return $value
}

# paint of some layers within boxes
proc check::paint_in {types boxes} {
    variable scratch
    variable saved
    variable per_lambda
    select clear
    foreach area $boxes {
        box_at {*}$area
        select more area $types
    }
    incr saved
    set name check_paint_$saved
    set here [pwd]
    cd $scratch
    try {
        select save $name
    } finally {
        cd $here
    }
    set path [file join $scratch $name.mag]
    if {[catch {open $path r} channel]} {
        error "Magic saved no selection for $types"
    }
    set text [read $channel]
    close $channel
    file delete $path
    set scale $per_lambda
    set section ""
    set rectangles {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {double($per_lambda) * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]} {
            if {$section ni {checkpaint labels properties end}} {
                lappend rectangles [lmap v [list $a $b $c $d] {expr {round($v * $scale)}}]
            }
        } elseif {[string match "use *" $line]} {
            error "the selection of $types holds a cell"
        }
    }
    return $rectangles
}

# ring closure

# A break is a chain of unpainted cells across the band, from the inner box
# to the outside. Cells that touch only at a corner count as a chain, so
# paint that meets only at a point is open.
proc check::ring_break {inner outer rectangles} {
    lassign $inner i0 j0 i1 j1
    lassign $outer o0 p0 o1 p1
    set x_edges [list $o0 $i0 $i1 $o1]
    set y_edges [list $p0 $j0 $j1 $p1]
    set clipped {}
    foreach rectangle $rectangles {
        lassign $rectangle a b c d
        set a [expr {max($a, $o0)}]
        set b [expr {max($b, $p0)}]
        set c [expr {min($c, $o1)}]
        set d [expr {min($d, $p1)}]
        if {$a >= $c || $b >= $d} {
            continue
        }
        lappend clipped [list $a $b $c $d]
        lappend x_edges $a $c
        lappend y_edges $b $d
    }
    set x_edges [lsort -integer -unique $x_edges]
    set y_edges [lsort -integer -unique $y_edges]
    set columns [expr {[llength $x_edges] - 1}]
    set rows [expr {[llength $y_edges] - 1}]
    set index 0
    foreach x $x_edges {
        set column($x) $index
        incr index
    }
    set index 0
    foreach y $y_edges {
        set row($y) $index
        incr index
    }

    # painted cells
    foreach rectangle $clipped {
        lassign $rectangle a b c d
        for {set i $column($a)} {$i < $column($c)} {incr i} {
            for {set j $row($b)} {$j < $row($d)} {incr j} {
                set painted($i,$j) 1
            }
        }
    }

    # search outwards from the inner box
    set queue {}
    for {set i $column($i0)} {$i < $column($i1)} {incr i} {
        for {set j $row($j0)} {$j < $row($j1)} {incr j} {
            set seen($i,$j) ""
            lappend queue [list $i $j]
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        foreach {step_x step_y} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set m [expr {$i + $step_x}]
            set n [expr {$j + $step_y}]
            if {$m < 0 || $n < 0 || $m >= $columns || $n >= $rows} {
                return [chain_box $i $j seen $x_edges $y_edges]
            }
            if {[info exists seen($m,$n)] || [info exists painted($m,$n)]} {
                continue
            }
            set seen($m,$n) [list $i $j]
            lappend queue [list $m $n]
        }
    }
    return {}
}

# bounding box of a chain
proc check::chain_box {i j seen_name x_edges y_edges} {
    upvar 1 $seen_name seen
    set bounds {}
    while {$seen($i,$j) ne ""} {
        set area [list [lindex $x_edges $i] [lindex $y_edges $j] \
                       [lindex $x_edges [expr {$i + 1}]] [lindex $y_edges [expr {$j + 1}]]]
        if {$bounds eq ""} {
            set bounds $area
        } else {
            lassign $bounds a b c d
            lassign $area e f g h
            set bounds [list [expr {min($a, $e)}] [expr {min($b, $f)}] \
                             [expr {max($c, $g)}] [expr {max($d, $h)}]]
        }
        lassign $seen($i,$j) i j
    }
    return $bounds
}

# one entry of elaprim_rings
proc check::ring {cell entry} {
    variable ring_layers
    if {[catch {llength $entry} count] || $count != 7} {
        finding $cell "bad property" "elaprim_rings entry '$entry' is not {kind label x0 y0 x1 y1 width}"
        return 0
    }
    lassign $entry kind label x0 y0 x1 y1 width
    if {![dict exists $ring_layers $kind]} {
        finding $cell "bad property" "elaprim_rings entry has ring kind '$kind', not ptap or ntap"
        return 0
    }
    foreach value [list $x0 $y0 $x1 $y1 $width] {
        if {![string is double -strict $value]} {
            finding $cell "bad property" "elaprim_rings entry '$entry' holds '$value', not a length"
            return 0
        }
    }
    set inner [lmap v [list $x0 $y0 $x1 $y1] {internal $v}]
    set band [internal $width]
    lassign $inner i0 j0 i1 j1
    if {$i1 <= $i0 || $j1 <= $j0 || $band <= 0} {
        finding $cell "bad property" "elaprim_rings entry '$entry' has an empty inner box or width"
        return 0
    }
    set outer [list [expr {$i0 - $band}] [expr {$j0 - $band}] [expr {$i1 + $band}] [expr {$j1 + $band}]]
    lassign $outer o0 p0 o1 p1
    set sides [list [list $o0 $p0 $o1 $j0] [list $o0 $j1 $o1 $p1] \
                    [list $o0 $p0 $i0 $p1] [list $i1 $p0 $o1 $p1]]
    set closed 1
    foreach {layer types} [dict get $ring_layers $kind] {
        set gap [ring_break $inner $outer [paint_in $types $sides]]
        if {[llength $gap]} {
            lassign $gap a b c d
            finding $cell "ring open" "$kind ring '$label' breaks in $layer\
                from ([microns $a], [microns $b]) to ([microns $c], [microns $d]) um"
            set closed 0
        }
    }
    return $closed
}

# centroids

# instance bounding boxes
proc check::instance_boxes {} {
    select top cell
    set boxes [dict create]
    foreach name [instance list children] {
        select clear
        select cell $name
        dict set boxes $name [lmap v [select bbox] {internal $v}]
    }
    select clear
    return $boxes
}

# group centroids against the array centre
proc check::groups {cell generator} {
    variable grouped
    variable tolerance
    variable per_micron
    set groups [property_of elaprim_groups]
    set array [property_of elaprim_array]
    if {$groups eq ""} {
        if {$generator in $grouped} {
            finding $cell "no groups" "$generator draws matched groups, but the cell has no elaprim_groups"
            return -1
        }
        return 0
    }
    if {$array eq ""} {
        finding $cell "no array" "the cell has elaprim_groups but no elaprim_array"
        return -1
    }
    set boxes [instance_boxes]
    if {[catch {llength $array}] || [catch {llength $groups}]} {
        finding $cell "bad property" "elaprim_groups or elaprim_array is not a Tcl list"
        return -1
    }
    foreach name $array {
        if {![dict exists $boxes $name]} {
            finding $cell "bad property" "elaprim_array names instance '$name', which is not in the cell"
            return -1
        }
    }
    foreach group $groups {
        if {[catch {llength $group} count] || $count != 2 || [llength [lindex $group 1]] == 0} {
            finding $cell "bad property" "elaprim_groups entry '$group' is not {group {instance ...}}"
            return -1
        }
        foreach name [lindex $group 1] {
            if {![dict exists $boxes $name]} {
                finding $cell "bad property" "group '[lindex $group 0]' names instance '$name',\
                    which is not in the cell"
                return -1
            }
        }
    }

    # array centre, from the joint bounding box
    set first [dict get $boxes [lindex $array 0]]
    lassign $first a0 b0 a1 b1
    foreach name $array {
        lassign [dict get $boxes $name] x0 y0 x1 y1
        set a0 [expr {min($a0, $x0)}]
        set b0 [expr {min($b0, $y0)}]
        set a1 [expr {max($a1, $x1)}]
        set b1 [expr {max($b1, $y1)}]
    }
    set centre_x [expr {($a0 + $a1) / 2.0}]
    set centre_y [expr {($b0 + $b1) / 2.0}]

    # each group's mean of instance centres
    set nanometres [expr {1000.0 / $per_micron}]
    set aligned 0
    foreach group $groups {
        lassign $group label names
        set sum_x 0.0
        set sum_y 0.0
        foreach name $names {
            lassign [dict get $boxes $name] x0 y0 x1 y1
            set sum_x [expr {$sum_x + ($x0 + $x1) / 2.0}]
            set sum_y [expr {$sum_y + ($y0 + $y1) / 2.0}]
        }
        set centroid_x [expr {$sum_x / [llength $names]}]
        set centroid_y [expr {$sum_y / [llength $names]}]
        set offset_x [expr {($centroid_x - $centre_x) * $nanometres}]
        set offset_y [expr {($centroid_y - $centre_y) * $nanometres}]
        if {abs($offset_x) > $tolerance + 1e-6 || abs($offset_y) > $tolerance + 1e-6} {
            finding $cell "centroid off" [format "group '%s' at (%s, %s) um, array centre at (%s, %s) um,\
                off by %.1f nm in x and %.1f nm in y (limit %.0f nm)" $label \
                [microns $centroid_x] [microns $centroid_y] [microns $centre_x] [microns $centre_y] $offset_x $offset_y $tolerance]
        } else {
            incr aligned
        }
    }
    return $aligned
}

# one layout

# A file that is not required, one that no parameter set names, is skipped
# when it has no elaprim_generator, as the kit's device cells have none.
proc check::layout {path required} {
    variable findings
    variable checked
    variable grouped
    variable ungrouped
    set cell [file rootname [file tail $path]]
    set problem [file_problem $path]
    if {$problem ne ""} {
        finding $cell $problem $path
        return
    }
    addpath [file dirname [file normalize $path]]
    load [file rootname [file normalize $path]]
    select top cell
    set generator [property_of elaprim_generator]
    if {$generator eq ""} {
        if {$required} {
            finding $cell "not generated" "$path has no property elaprim_generator"
        }
        return
    }
    incr checked
    set before $findings
    expand
    if {$generator in [concat $grouped $ungrouped]} {
        set closed [rings $cell $generator]
        set aligned [groups $cell $generator]
    } else {
        finding $cell "unknown generator" "'$generator' has no rule in the layout check"
    }
    if {$findings == $before} {
        say "$cell: pass, [count $closed ring] closed, [count $aligned group] aligned"
    } else {
        say "$cell: FAIL, [count [expr {$findings - $before}] finding]"
    }
}

# rings asked for and drawn
proc check::rings {cell generator} {
    set params [property_of elaprim_dict]
    if {[catch {dict size $params}]} {
        finding $cell "bad property" "elaprim_dict is not a dict"
        set params {}
    }
    set rings [property_of elaprim_rings]
    if {[catch {llength $rings}]} {
        finding $cell "bad property" "elaprim_rings is not a Tcl list"
        set rings {}
    }
    set asked ""
    if {$generator eq "guardring"} {
        set asked [expr {[dict exists $params kind] ? [dict get $params kind] : "ptap"}]
    } elseif {[dict exists $params ring] && [dict get $params ring] ne "none"} {
        set asked [dict get $params ring]
    }
    if {$asked ne "" && [lsearch -exact -index 0 $rings $asked] < 0} {
        finding $cell "no ring" "the dict asks for a $asked ring, and elaprim_rings holds none"
    }
    set closed 0
    foreach entry $rings {
        incr closed [ring $cell $entry]
    }
    return $closed
}

# layouts to check
proc check::layouts {} {
    variable root
    global env
    if {[info exists env(ELAPRIM_LAYOUTS)]} {
        if {[llength $env(ELAPRIM_LAYOUTS)] == 0} {
            error "ELAPRIM_LAYOUTS names no layout"
        }
        return [lmap path $env(ELAPRIM_LAYOUTS) {list $path 1}]
    }
    set build [expr {[info exists env(ELAPRIM_BUILD)] ? $env(ELAPRIM_BUILD) : [file join $root build]}]
    lappend ::auto_path [file join $root lib]
    package require elaprim
    foreach file [lsort [glob -nocomplain -directory [file join $root cells] *.tcl]] {
        source $file
    }
    set folder [file join $build mag]
    set result {}
    set sets [elaprim::cells]
    foreach cell $sets {
        lappend result [list [file join $folder $cell.mag] 1]
    }
    foreach path [lsort [glob -nocomplain -directory $folder *.mag]] {
        if {[file rootname [file tail $path]] ni $sets} {
            lappend result [list $path 0]
        }
    }
    return $result
}

set status 1
if {[catch {
    # A layout that another Magic still holds opens read-only, and then its
    # instances cannot be selected; the check writes no layout, so it reads
    # without locks.
    locking disable
    check::read_scale
    set check::scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
                            elaprim-check-[pid]]
    file mkdir $check::scratch
    try {
        foreach entry [check::layouts] {
            lassign $entry path required
            if {[catch {check::layout $path $required} message]} {
                check::finding [file rootname [file tail $path]] "check error" $message
            }
        }
    } finally {
        file delete -force $check::scratch
    }
    if {$check::checked == 0 && $check::findings == 0} {
        check::finding layouts "none" "no generated layout was found"
    }
    set verdict [expr {$check::findings ? "FAIL" : "pass"}]
    check::say "$verdict, [check::count $check::checked cell] checked,\
        [check::count $check::findings finding]"
    set status [expr {$check::findings ? 1 : 0}]
} message]} {
    puts stderr "check-layout: error: $message"
    set status 1
}
exit $status
