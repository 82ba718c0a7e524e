namespace eval elaprim {
    # unit placement and routing, um
    variable cap_gap 0.6
    variable cap_margin 1.2
    variable cap_bus_pitch 1.2
    variable cap_wire_width 0.3
    variable cap_link_width 0.6
    variable cap_top_via 0.62
    variable cap_top_width 1.64
    # kit model of cap_cmim at tt: area fF/um2, perimeter fF/um
    variable cap_area 1.5
    variable cap_perimeter 0.04
}

proc elaprim::caparray_spec {} {
    return {
        {unit {6.6 6.6} size {2 30 2 30}}
        {groups {4 4} list}
        {dummies 1 int 0 1}
        {trim {} list}
        {bottom {} list}
        {rows 0 int 0 40}
        {ring none choice {none ptap}}
    }
}

# capacitance of one cap_cmim as the kit's model computes it, fF
proc elaprim::cap_value {w l} {
    variable cap_area
    variable cap_perimeter
    return [expr {$cap_area * $w * $l + 2.0 * $cap_perimeter * ($w + $l)}]
}

# Magic's cap_cmim generator centres the MIM on the cell origin, so each side
# must be an even number of 5 nm steps or the drawn plate differs from the
# netlist by 5 nm.
proc elaprim::cap_side {key side} {
    set steps [expr {$side / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail caparray $key "$side um is not on the 10 nm grid that a centred MIM needs"
    }
}

# groups, bottom sides and trim units, checked against each other
proc elaprim::caparray_groups {params} {
    foreach key {groups bottom trim} {
        if {[catch {llength [dict get $params $key]}]} {
            fail caparray $key "'[dict get $params $key]' is not a Tcl list"
        }
    }
    set groups [dict get $params groups]
    if {[llength $groups] < 1 || [llength $groups] > 8} {
        fail caparray groups "gives [llength $groups] groups, not 1 to 8"
    }
    set number 0
    foreach count $groups {
        incr number
        if {![string is integer -strict $count] || $count < 1 || $count > 200} {
            fail caparray groups "group $number has count '$count', not a whole number from 1 to 200"
        }
    }
    set odd {}
    set number 0
    foreach count $groups {
        incr number
        if {$count % 2} {
            lappend odd $number
        }
    }
    if {[llength $odd] > 1} {
        fail caparray groups "groups [join $odd {, }] have odd counts; a point-symmetric\
            array has one centre unit, so at most one group may have an odd count"
    }

    set bottom [dict get $params bottom]
    if {[llength $bottom] == 0} {
        set bottom [lrepeat [llength $groups] n]
    }
    if {[llength $bottom] != [llength $groups]} {
        fail caparray bottom "gives [llength $bottom] sides for [llength $groups] groups"
    }
    foreach side $bottom {
        if {$side ni {p n}} {
            fail caparray bottom "'$side' is not p or n"
        }
    }

    lassign [dict get $params unit] uw ul
    cap_side "unit w" $uw
    cap_side "unit l" $ul
    set trim [dict get $params trim]
    if {[llength $trim] == 0} {
        set trim [lrepeat [llength $groups] {}]
    }
    if {[llength $trim] != [llength $groups]} {
        fail caparray trim "gives [llength $trim] entries for [llength $groups] groups"
    }
    set number 0
    foreach entry $trim {
        incr number
        if {[catch {llength $entry}]} {
            fail caparray trim "group $number has '$entry', not a list of {w l count}"
        }
        foreach item $entry {
            if {[catch {llength $item} length] || $length != 3} {
                fail caparray trim "group $number has '$item', not {w l count}"
            }
            lassign $item w l count
            check_length caparray trim $w 2 $uw
            check_length caparray trim $l 2 $ul
            cap_side trim $w
            cap_side trim $l
            if {![string is integer -strict $count] || $count < 2 || $count > 40} {
                fail caparray trim "group $number has count '$count' of $w by $l um, not 2 to 40"
            }
            if {$count % 2} {
                fail caparray trim "group $number has an odd count $count of $w by $l um;\
                    trim units are placed in point-symmetric pairs"
            }
        }
    }
    return [dict create counts $groups bottom $bottom trim $trim]
}

# Rows of the core. Each column holds one group, so the rows must divide
# every group's slots (units and trim units), and only one group may fill an
# odd number of columns, the centre one. Without a given count the rows that
# make the squarest core are taken; one row always serves.
proc elaprim::caparray_rows {params plan} {
    variable cap_gap
    variable cap_margin
    set slots {}
    foreach count [dict get $plan counts] entry [dict get $plan trim] {
        foreach item $entry {
            incr count [lindex $item 2]
        }
        lappend slots $count
    }
    set total [tcl::mathop::+ {*}$slots]
    if {$total > 400} {
        fail caparray groups "$total units and trim units are more than 400"
    }
    lassign [dict get $params unit] uw ul
    set pitch_x [expr {$uw + $cap_margin + $cap_gap}]
    set pitch_y [expr {$ul + $cap_margin + $cap_gap}]
    set asked [dict get $params rows]
    set candidates [list $asked]
    if {$asked == 0} {
        set candidates {}
        for {set n 1} {$n <= [tcl::mathfunc::min {*}$slots]} {incr n} {
            lappend candidates $n
        }
    }
    set best {}
    foreach rows $candidates {
        set odd {}
        set columns 0
        set number 0
        set fits 1
        foreach count $slots {
            incr number
            if {$count % $rows} {
                if {$asked > 0} {
                    fail caparray rows "$rows rows do not divide the $count units of group $number"
                }
                set fits 0
                break
            }
            set k [expr {$count / $rows}]
            incr columns $k
            if {$k % 2} {
                lappend odd $number
            }
        }
        if {!$fits} {
            continue
        }
        if {[llength $odd] > 1} {
            if {$asked > 0} {
                fail caparray rows "$rows rows leave groups [join $odd {, }] with an odd\
                    number of columns; only one group can hold the centre column"
            }
            continue
        }
        set score [expr {abs(log(($columns * $pitch_x) / ($rows * $pitch_y)))}]
        if {$best eq "" || $score < [lindex $best 1] - 1e-9} {
            set best [list $rows $score]
        }
    }
    return [lindex $best 0]
}

# Core columns from left to right, each {group slots} with the slots from the
# bottom up as {kind w l}. Column i and column n-1-i hold the same group with
# their slots in reverse order, and the centre column of an odd count is its
# own mirror, so the array is point-symmetric and every group's centroid,
# trim units included, lies at the array centre. Trim units are placed in
# point-symmetric pairs, in the middle rows of their group's columns; the
# group's unit columns are spread evenly over the width.
proc elaprim::caparray_columns {params plan rows} {
    lassign [dict get $params unit] uw ul
    set order {}
    for {set j 0} {$j < $rows} {incr j} {
        lappend order [list [expr {abs($j - ($rows - 1) / 2.0)}] $j]
    }
    set middle_first [lmap entry [lsort -real -index 0 [lsort -integer -index 1 $order]] {
        lindex $entry 1
    }]

    set left [dict create]
    set centre {}
    set spread {}
    set number 0
    foreach count [dict get $plan counts] entry [dict get $plan trim] {
        incr number
        set tokens {}
        set slots $count
        foreach item $entry {
            lassign $item w l n
            incr slots $n
            for {set k 0} {$k < $n / 2} {incr k} {
                lappend tokens [list trim $w $l]
            }
        }
        set columns [expr {$slots / $rows}]
        set pairs [expr {$columns / 2}]
        for {set k 0} {$k < $count / 2} {incr k} {
            lappend tokens [list unit $uw $ul]
        }
        # places for pairs of slots: each left column's slot, middle rows
        # first, then the centre column's mirrored slot pairs
        set places {}
        foreach j $middle_first {
            for {set c 0} {$c < $pairs} {incr c} {
                lappend places [list left $c $j]
            }
        }
        if {$columns % 2} {
            foreach j $middle_first {
                if {$j < $rows - 1 - $j} {
                    lappend places [list centre 0 $j]
                }
            }
        }
        set built [lrepeat $pairs [lrepeat $rows {}]]
        set own [lrepeat $rows {}]
        foreach place $places token $tokens {
            lassign $place where c j
            if {$where eq "left"} {
                lset built $c $j $token
            } else {
                lset own $j $token
                lset own [expr {$rows - 1 - $j}] $token
            }
        }
        if {$columns % 2} {
            if {$rows % 2} {
                lset own [expr {$rows / 2}] [list unit $uw $ul]
            }
            set centre [list $number $own]
        }
        dict set left $number $built
        for {set c 0} {$c < $pairs} {incr c} {
            lappend spread [list [expr {($c + 0.5) / $pairs}] $number]
        }
    }
    set half {}
    set used [dict create]
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $spread]] {
        set number [lindex $entry 1]
        dict incr used $number
        lappend half [list $number [lindex [dict get $left $number] [expr {[dict get $used $number] - 1}]]]
    }
    set mirror [lmap column [lreverse $half] {
        list [lindex $column 0] [lreverse [lindex $column 1]]
    }]
    return [concat $half [expr {$centre eq "" ? {} : [list $centre]}] $mirror]
}

proc elaprim::caparray {cell params} {
    variable cap_gap
    variable cap_margin
    variable cap_bus_pitch
    variable cap_wire_width
    variable cap_link_width
    variable cap_top_via
    variable cap_top_width
    set params [params caparray [caparray_spec] $params]
    set plan [caparray_groups $params]
    set rows [caparray_rows $params $plan]
    set core [caparray_columns $params $plan $rows]
    set count [llength [dict get $plan counts]]
    set ring [dict get $params dummies]
    lassign [dict get $params unit] uw ul

    # nets: a group's top plate faces the port that its bottom plate does not
    set ports {}
    set tops {}
    set bottoms {}
    set group 0
    foreach side [dict get $plan bottom] {
        incr group
        lappend ports p$group n$group
        if {$side eq "n"} {
            lappend tops p$group
            lappend bottoms n$group
        } else {
            lappend tops n$group
            lappend bottoms p$group
        }
    }

    set plate_w [expr {$uw + $cap_margin}]
    set plate_l [expr {$ul + $cap_margin}]
    set pitch_x [expr {$plate_w + $cap_gap}]
    set pitch_y [expr {$plate_l + $cap_gap}]
    set columns $core
    if {$ring} {
        set dummy [list 0 [lrepeat $rows [list dummy $uw $ul]]]
        set columns [concat [list $dummy] $core [list $dummy]]
    }
    set width [llength $columns]
    set core_top [expr {($rows - 1) * $pitch_y + $plate_l}]
    set right [expr {($width - 1) * $pitch_x + $plate_w / 2.0}]

    # Both edge channels have one height, so that the dummy rows beyond them
    # keep the array centre. The top one holds, from below, the TopVia1 pads
    # that bring the straps down, then the buses, and keeps the straps 1.64 um
    # from the TopMetal1 of the dummy row, which starts 0.78 um inside its
    # plate at the minimum unit.
    set pad_y [expr {$core_top + 0.6 + $cap_top_via / 2.0}]
    set strap_end [expr {$pad_y + $cap_top_via / 2.0 + 0.32}]
    set first_bus [expr {0.6 + $cap_top_via + 0.3 + $cap_wire_width / 2.0}]
    set channel [expr {max($first_bus + ($count - 1) * $cap_bus_pitch + $cap_wire_width / 2.0 + 0.3,
                           $strap_end - $core_top + $cap_top_width - 0.78)}]
    set channel [expr {ceil($channel / 0.005 - 1e-6) * 0.005}]
    set bus [dict create]
    set index 0
    foreach top $tops bottom $bottoms {
        dict set bus $top [expr {$core_top + $first_bus + $index * $cap_bus_pitch}]
        dict set bus $bottom [expr {-0.3 - $cap_wire_width / 2.0 - $index * $cap_bus_pitch}]
        incr index
    }

    begin $cell

    # core columns: a TopMetal1 strap joins the top plates and runs up to
    # a TopVia1 pad, a Metal5 bar joins the bottom plates and a stub runs down
    set groups [dict create]
    set array {}
    set instances {}
    set reach [dict create]
    set unit 0
    set half [expr {$cap_top_width / 2.0}]
    for {set i 0} {$i < $width} {incr i} {
        lassign [lindex $columns $i] group slots
        set x [expr {$i * $pitch_x + $plate_w / 2.0}]
        if {$group > 0} {
            set top [lindex $tops [expr {$group - 1}]]
            set bottom [lindex $bottoms [expr {$group - 1}]]
        } else {
            set top sub
            set bottom sub
        }
        set narrowest $plate_w
        for {set j 0} {$j < $rows} {incr j} {
            lassign [lindex $slots $j] kind w l
            incr unit
            set name [dict get {unit u trim t dummy d} $kind]$unit
            set y [expr {$j * $pitch_y + $plate_l / 2.0}]
            device cap_cmim $name [expr {$x - ($w + $cap_margin) / 2.0}] \
                [expr {$y - ($l + $cap_margin) / 2.0}] [dict create w $w l $l]
            lappend array $name
            if {$group > 0} {
                dict lappend groups $group $name
            }
            lappend instances [list $name [list $top $bottom] cap_cmim \
                [dict create w [format %gu $w] l [format %gu $l]]]
            set narrowest [expr {min($narrowest, $w + $cap_margin)}]
        }
        set low [expr {$plate_l / 2.0}]
        set high [expr {$core_top - $plate_l / 2.0}]
        if {$rows > 1} {
            rect metal5 [expr {$x - $narrowest / 2.0}] $low [expr {$x + $narrowest / 2.0}] $high
        }
        if {$group == 0} {
            continue
        }
        rect metal6 [expr {$x - $half}] $low [expr {$x + $half}] $strap_end
        via via5 $x $pad_y $cap_top_via
        set y [dict get $bus $top]
        wire metal5 $cap_wire_width $x $pad_y $x $y
        via via4 $x $y $cap_wire_width
        dict lappend reach $top $x
        set y [dict get $bus $bottom]
        wire metal5 $cap_wire_width $x $low $x $y
        via via4 $x $y $cap_wire_width
        dict lappend reach $bottom $x
    }

    # dummy ring: rows beyond the channels, joined with the dummy columns on
    # Metal5 and on TopMetal1, both plates tied by one TopVia1 in a channel
    if {$ring} {
        set low [expr {-$channel - $plate_l / 2.0}]
        set high [expr {$core_top + $channel + $plate_l / 2.0}]
        foreach y [list $low $high] {
            for {set i 0} {$i < $width} {incr i} {
                incr unit
                set name d$unit
                set x [expr {$i * $pitch_x + $plate_w / 2.0}]
                device cap_cmim $name [expr {$x - $plate_w / 2.0}] [expr {$y - $plate_l / 2.0}] \
                    [dict create w $uw l $ul]
                lappend array $name
                lappend instances [list $name {sub sub} cap_cmim \
                    [dict create w [format %gu $uw] l [format %gu $ul]]]
            }
            rect metal5 [expr {$plate_w / 2.0}] [expr {$y - $plate_l / 2.0}] \
                $right [expr {$y + $plate_l / 2.0}]
            rect metal6 [expr {$plate_w / 2.0}] [expr {$y - $half}] $right [expr {$y + $half}]
        }
        foreach x [list [expr {$plate_w / 2.0}] $right] {
            wire metal5 $cap_link_width $x $low $x $high
            rect metal6 [expr {$x - $half}] $low [expr {$x + $half}] $high
        }
        via via5 [expr {$plate_w / 2.0}] $pad_y $cap_top_via
    }

    # buses, out to the pins on the left
    set pin_x [expr {-1.0}]
    foreach net $ports {
        set y [dict get $bus $net]
        wire metal4 $cap_wire_width $pin_x $y [tcl::mathfunc::max {*}[dict get $reach $net]] $y
    }
    set h [expr {$cap_wire_width / 2.0}]
    foreach net $ports {
        set y [dict get $bus $net]
        pin $net metal4 [expr {$pin_x - $h}] [expr {$y - $h}] [expr {$pin_x + $h}] [expr {$y + $h}]
    }

    # substrate tie, and the dummy ring down to it from its lower-left unit
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set tie [substrate_tie $cell [dict get $params ring] $bx0 $by0 $bx1 $by1]
    if {$ring} {
        lassign [dict get $tie point] tx ty
        set x [expr {$plate_w / 2.0}]
        wire metal5 $cap_wire_width $x [expr {-$channel - $plate_l / 2.0}] $x $ty
        stack 1 5 $x $ty $cap_wire_width
        wire metal1 $cap_wire_width $x $ty $tx $ty
    }
    lappend ports sub

    # groups and views
    set nominal {}
    set group_list {}
    for {set g 1} {$g <= $count} {incr g} {
        lappend group_list [list p$g [dict get $groups $g]]
        set value [expr {[lindex [dict get $plan counts] [expr {$g - 1}]] * [cap_value $uw $ul]}]
        foreach item [lindex [dict get $plan trim] [expr {$g - 1}]] {
            lassign $item w l n
            set value [expr {$value + $n * [cap_value $w $l]}]
        }
        lappend nominal [format %.3f $value]
    }
    set spice [spice_text $cell $ports $instances]
    set symbol [symbol_text $cell [lmap p $ports {list $p inout}]]
    set params [dict merge $params [dict create bottom [dict get $plan bottom] \
        trim [dict get $plan trim] rows $rows]]
    return [finish $cell $spice $symbol [dict create \
        elaprim_generator caparray elaprim_dict $params elaprim_groups $group_list \
        elaprim_array $array elaprim_rings [dict get $tie rings] \
        elaprim_nominal $nominal]]
}
