namespace eval elaprim {
    # unit placement and channel routing, um
    variable res_gap 1.0
    variable track_pitch 0.6
    variable wire_width 0.3
    variable link_pitch 0.8
    variable via_size 0.3
}

proc elaprim::resarray_spec {} {
    return {
        {units {{rppd 8} {rppd 8}} list}
        {unit_rppd {0.5 1.5} size {0.5 10 0.5 50}}
        {unit_rsil {0.5 2.0} size {0.5 10 0.5 50}}
        {dummies 1 int 0 4}
        {rows 1 int 1 8}
        {order centroid list}
        {ring none choice {none ptap}}
    }
}

# units: one entry per string, each a list of kind and count pairs, such as
# {rppd 12 rsil 2}. Returns, per string, a dict of kind to count.
proc elaprim::resarray_strings {params} {
    set strings {}
    set units [dict get $params units]
    if {[llength $units] < 1 || [llength $units] > 12} {
        fail resarray units "gives [llength $units] strings, not 1 to 12"
    }
    set number 0
    foreach string $units {
        incr number
        if {[llength $string] % 2 != 0 || [llength $string] == 0} {
            fail resarray units "string $number '$string' is not a list of kind and count"
        }
        set counts [dict create rppd 0 rsil 0]
        foreach {kind count} $string {
            if {$kind ni {rppd rsil}} {
                fail resarray units "string $number has unit kind '$kind', not rppd or rsil"
            }
            if {![string is integer -strict $count] || $count < 1 || $count > 400} {
                fail resarray units "string $number has count '$count' of $kind, not 1 to 400"
            }
            dict incr counts $kind $count
        }
        lappend strings $counts
    }
    return $strings
}

# The rows of the array, each a list of {string kind} tokens, string numbered
# from 1. With an even number of rows the centroid order spreads each kind
# evenly along a row; with an odd number each row is a palindrome of evenly
# spread pairs with at most one unpaired unit in the middle.
proc elaprim::resarray_row {params strings} {
    set rows [dict get $params rows]
    set order [dict get $params order]
    set perrow {}
    set number 0
    foreach counts $strings {
        incr number
        foreach kind {rppd rsil} {
            set count [dict get $counts $kind]
            if {$count % $rows != 0} {
                fail resarray rows "$rows rows do not divide the $count $kind units of string $number"
            }
            if {$count > 0} {
                lappend perrow [list $number $kind [expr {$count / $rows}]]
            }
        }
    }
    if {$order ne "centroid"} {
        return [resarray_rows $rows [resarray_explicit $order $perrow]]
    }
    # spread each kind of unit evenly: a token's place is its fractional
    # position within its own kind
    set placed {}
    if {$rows % 2 == 0} {
        foreach entry $perrow {
            lassign $entry number kind count
            for {set i 0} {$i < $count} {incr i} {
                lappend placed [list [expr {($i + 0.5) / $count}] $number $kind]
            }
        }
        return [resarray_rows $rows [lmap p [lsort -real -index 0 $placed] {lrange $p 1 2}]]
    }
    set odd {}
    foreach entry $perrow {
        lassign $entry number kind count
        if {$count % 2} {
            lappend odd [list $number $kind]
        }
        set pairs [expr {$count / 2}]
        for {set i 0} {$i < $pairs} {incr i} {
            lappend placed [list [expr {($i + 0.5) / $pairs}] $number $kind]
        }
    }
    if {[llength $odd] > 1} {
        fail resarray units "[llength $odd] kinds of unit have an odd count in a row\
            ([join [lmap o $odd {join $o :}] {, }]); with an odd number of rows a\
            centroid order allows one"
    }
    set half [lmap p [lsort -real -index 0 $placed] {lrange $p 1 2}]
    return [resarray_rows $rows [concat $half $odd [lreverse $half]]]
}

# Rows alternate the sequence and its mirror, so that the array is point
# symmetric: the unit at row r, column c and the one at the opposite row and
# column belong to the same string. An odd number of rows needs a palindrome.
proc elaprim::resarray_rows {rows sequence} {
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [expr {$r % 2 ? [lreverse $sequence] : $sequence}]
    }
    return $result
}

# An explicit order is one row of tokens N (an rppd unit of string N) or Ns
# (an rsil unit), which must hold each string's units of one row exactly.
proc elaprim::resarray_explicit {order perrow} {
    set want [dict create]
    foreach entry $perrow {
        lassign $entry number kind count
        dict set want $number:$kind $count
    }
    set have [dict create]
    set tokens {}
    foreach token $order {
        if {![regexp {^([0-9]+)(s?)$} $token -> number rsil]} {
            fail resarray order "token '$token' is not N or Ns"
        }
        set kind [expr {$rsil eq "s" ? "rsil" : "rppd"}]
        dict incr have $number:$kind
        lappend tokens [list $number $kind]
    }
    foreach key [lsort -unique [concat [dict keys $want] [dict keys $have]]] {
        set w [expr {[dict exists $want $key] ? [dict get $want $key] : 0}]
        set h [expr {[dict exists $have $key] ? [dict get $have $key] : 0}]
        if {$w != $h} {
            fail resarray order "holds $h units of string:kind $key in a row, the units ask for $w"
        }
    }
    return $tokens
}

# left-edge track assignment: intervals {lo hi}, returns the track of each
proc elaprim::assign_tracks {intervals clearance} {
    set ends {}
    set index 0
    set sorted {}
    foreach interval $intervals {
        lappend sorted [list {*}[lrange $interval 0 1] $index]
        incr index
    }
    set tracks [lrepeat [llength $intervals] 0]
    foreach interval [lsort -real -index 0 $sorted] {
        lassign $interval lo hi index
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $clearance <= $lo} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $hi
        } else {
            lset ends $chosen $hi
        }
        lset tracks $index $chosen
    }
    return $tracks
}

proc elaprim::resistance {kind w l} {
    # nominal tt values of the kit's models at 27 C: sheet, width bias of the
    # subcircuit and the model card together, end resistance times width
    set model [dict get {rppd {260.0 0.012 35.0} rsil {7.0 0.02 4.5}} $kind]
    lassign $model sheet dw rz
    return [expr {$sheet * $l / ($w + $dw) + 2.0 * $rz / $w}]
}

proc elaprim::resarray {cell params} {
    variable res_gap
    variable track_pitch
    variable wire_width
    variable link_pitch
    variable via_size
    set params [params resarray [resarray_spec] $params]
    set strings [resarray_strings $params]
    set layout [resarray_row $params $strings]
    set rows [dict get $params rows]
    set dummies [dict get $params dummies]
    set count [llength $strings]
    set sizes [dict create \
        rppd [dict merge [list w [lindex [dict get $params unit_rppd] 0] \
                               l [lindex [dict get $params unit_rppd] 1]] {guard 0 bar 0 vias 0}] \
        rsil [dict merge [list w [lindex [dict get $params unit_rsil] 0] \
                               l [lindex [dict get $params unit_rsil] 1]] {guard 0 bar 0 vias 0}]]
    set edge [lrepeat $dummies {0 rppd}]
    set pitch [expr {max([dict get $sizes rppd w], [dict get $sizes rsil w]) + $res_gap}]

    begin $cell

    # one device of each kind in use, to learn its cell and terminals
    set defs [dict create]
    set geometry [dict create]
    foreach kind [lsort -unique [concat [expr {$dummies ? "rppd" : ""}] [lmap s [lindex $layout 0] {lindex $s 1}]]] {
        set def [device $kind probe -1000 -1000 [dict get $sizes $kind]]
        select cell probe
        delete
        dict set defs $kind $def
        dict set geometry $kind [terminals_of $def]
    }
    set rowheight [tcl::mathfunc::max {*}[lmap {k g} $geometry {lindex [dict get $g bbox] 3}]]

    # plan each row: unit places, series links in the two channels, and ends
    set plan {}
    set unit 0
    set chains [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set units {}
        set x 0.0
        set slots [concat $edge [lindex $layout $r] $edge]
        foreach slot $slots {
            lassign $slot number kind
            incr unit
            # centre every unit in its slot, so narrow dummies beside wide
            # units keep the array symmetric
            set bodywidth [lindex [dict get $geometry $kind bbox] 2]
            set centre [expr {$x + ($pitch - $res_gap) / 2.0}]
            lappend units [list u$unit $number $kind $centre [expr {$centre - $bodywidth / 2.0}]]
            if {$number > 0} {
                dict lappend chains $number u$unit
            }
            set x [expr {$x + $pitch}]
        }
        lappend plan $units
    }
    set ends [dict create]
    set intervals [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        dict set intervals $r,top {}
        dict set intervals $r,bottom {}
        for {set s 1} {$s <= $count} {incr s} {
            set mine [lsearch -all -inline -index 1 [lindex $plan $r] $s]
            set m [llength $mine]
            for {set k 0} {$k < $m - 1} {incr k} {
                set side [expr {$k % 2 == 0 ? "bottom" : "top"}]
                set a [lindex $mine $k]
                set b [lindex $mine [expr {$k + 1}]]
                dict lappend intervals $r,$side \
                    [list [lindex $a 3] [lindex $b 3] [list link [lindex $a 0] [lindex $b 0]]]
            }
            set last [expr {$m % 2 ? "bottom" : "top"}]
            dict set ends $r,$s [list [list [lindex $mine 0] top] [list [lindex $mine end] $last]]
        }
    }
    # left column: a metal3 riser per link between rows, ports left of them
    set risers [expr {$count * ($rows - 1)}]
    set portx [expr {-1.0 - $risers * $link_pitch - 0.5}]
    set risex [dict create]
    set index 0
    for {set s 1} {$s <= $count} {incr s} {
        for {set r 0} {$r < $rows - 1} {incr r} {
            dict set risex $r,$s [expr {-1.0 - $index * $link_pitch}]
            incr index
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set s 1} {$s <= $count} {incr s} {
            lassign [dict get $ends $r,$s] start finish
            lassign $start first firstside
            lassign $finish last lastside
            set x0 [expr {$r == 0 ? $portx : [dict get $risex [expr {$r - 1}],$s]}]
            set x1 [expr {$r == $rows - 1 ? $portx : [dict get $risex $r,$s]}]
            set tag0 [expr {$r == 0 ? [list port p$s] : [list rise [expr {$r - 1}] $s]}]
            set tag1 [expr {$r == $rows - 1 ? [list port n$s] : [list rise $r $s]}]
            dict lappend intervals $r,$firstside [list $x0 [lindex $first 3] [list end [lindex $first 0] $tag0]]
            dict lappend intervals $r,$lastside [list $x1 [lindex $last 3] [list end [lindex $last 0] $tag1]]
        }
    }
    # dummies join a substrate track in each row's bottom channel
    set subx [expr {$portx - $link_pitch}]
    if {$dummies > 0} {
        for {set r 0} {$r < $rows} {incr r} {
            set mine [lsearch -all -inline -index 1 [lindex $plan $r] 0]
            dict lappend intervals $r,bottom \
                [list $subx [lindex $mine end 3] [list sub {*}[lmap u $mine {lindex $u 0}]]]
        }
    }

    # tracks per channel, then the rows' heights
    set half [expr {$via_size / 2.0}]
    set trackof [dict create]
    set depth [dict create]
    dict for {channel list} $intervals {
        set padded [lmap i $list {list [expr {[lindex $i 0] - $half}] [expr {[lindex $i 1] + $half}]}]
        set tracks [assign_tracks $padded 0.3]
        dict set trackof $channel $tracks
        dict set depth $channel [expr {[llength $tracks] ? [tcl::mathfunc::max {*}$tracks] + 1 : 0}]
    }
    set rowy {}
    set y [expr {([dict get $depth 0,bottom] + 1) * $track_pitch}]
    for {set r 0} {$r < $rows} {incr r} {
        lappend rowy $y
        if {$r < $rows - 1} {
            set y [expr {$y + $rowheight + ([dict get $depth $r,top] + 1) * $track_pitch
                        + ([dict get $depth [expr {$r + 1}],bottom] + 1) * $track_pitch + 0.4}]
        }
    }

    # units
    set terminal [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        foreach u [lindex $plan $r] {
            lassign $u name number kind xc x
            set g [dict get $geometry $kind]
            set h [lindex [dict get $g bbox] 3]
            set ybase [expr {[lindex $rowy $r] + ($rowheight - $h) / 2.0}]
            device $kind $name $x $ybase [dict get $sizes $kind]
            lassign [dict get $g R1] tx ty
            dict set terminal $name,top [list [expr {$x + $tx}] [expr {$ybase + $ty}]]
            lassign [dict get $g R2] tx ty
            dict set terminal $name,bottom [list [expr {$x + $tx}] [expr {$ybase + $ty}]]
            if {$number == 0} {
                lassign [dict get $terminal $name,top] xt yt
                lassign [dict get $terminal $name,bottom] xb yb
                wire metal1 $wire_width $xt $yt $xb $yb
            }
        }
    }

    # channel wiring: metal1 stubs up or down to metal2 tracks
    set riserpoints [dict create]
    set portpoints [dict create]
    set subpoints {}
    dict for {channel list} $intervals {
        lassign [split $channel ,] r side
        set tracks [dict get $trackof $channel]
        foreach interval $list track $tracks {
            lassign $interval lo hi tag
            if {$side eq "top"} {
                set ty [expr {[lindex $rowy $r] + $rowheight + ($track + 1) * $track_pitch}]
            } else {
                set ty [expr {[lindex $rowy $r] - ($track + 1) * $track_pitch}]
            }
            wire metal2 $wire_width $lo $ty $hi $ty
            switch -- [lindex $tag 0] {
                link {
                    set names [lrange $tag 1 2]
                }
                sub {
                    set names [lrange $tag 1 end]
                    lappend subpoints [list $lo $ty]
                }
                end {
                    set names [list [lindex $tag 1]]
                    set target [lindex $tag 2]
                    if {[lindex $target 0] eq "port"} {
                        dict set portpoints [lindex $target 1] [list $lo $ty]
                    } else {
                        dict lappend riserpoints [lindex $target 1],[lindex $target 2] [list $lo $ty]
                    }
                }
            }
            foreach name $names {
                lassign [dict get $terminal $name,$side] xt yt
                wire metal1 $wire_width $xt $yt $xt $ty
                via via1 $xt $ty $via_size
            }
        }
    }
    dict for {key points} $riserpoints {
        lassign $points a b
        wire metal3 $wire_width [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1]
        foreach p $points {
            via via2 {*}$p $via_size
        }
    }

    # ports and the substrate tie
    set ports {}
    for {set s 1} {$s <= $count} {incr s} {
        foreach end {p n} {
            lassign [dict get $portpoints $end$s] px py
            pin $end$s metal2 [expr {$px - $half}] [expr {$py - $half}] \
                [expr {$px + $half}] [expr {$py + $half}]
            lappend ports $end$s
        }
    }
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set tie [substrate_tie $cell [dict get $params ring] $bx0 $by0 $bx1 $by1]
    lassign [dict get $tie point] tx ty
    if {[llength $subpoints]} {
        set top [tcl::mathfunc::max {*}[lmap p $subpoints {lindex $p 1}]]
        wire metal3 $wire_width $subx $ty $subx $top
        stack 1 3 $subx $ty $via_size
        foreach p $subpoints {
            via via2 {*}$p $via_size
        }
        wire metal1 $wire_width $subx $ty $tx $ty
    }
    lappend ports sub

    # groups and views
    set groups {}
    set instances {}
    for {set s 1} {$s <= $count} {incr s} {
        set chain [dict get $chains $s]
        lappend groups [list p$s $chain]
        set node p$s
        set k 0
        foreach name $chain {
            incr k
            set next [expr {$k == [llength $chain] ? "n$s" : "s${s}_$k"}]
            set kind [lindex [lsearch -inline -index 0 [concat {*}$plan] $name] 2]
            lappend instances [list R$name [list $node $next sub] $kind \
                [resarray_device_params [dict get $sizes $kind]]]
            set node $next
        }
    }
    foreach u [concat {*}$plan] {
        lassign $u name number kind
        if {$number == 0} {
            lappend instances [list R$name [list sub sub sub] $kind \
                [resarray_device_params [dict get $sizes $kind]]]
        }
    }
    set spice [spice_text $cell $ports $instances]
    set symbol [symbol_text $cell [lmap p $ports {list $p inout}]]
    set nominal [lmap counts $strings {
        expr {[dict get $counts rppd] * [resistance rppd [dict get $sizes rppd w] [dict get $sizes rppd l]]
              + [dict get $counts rsil] * [resistance rsil [dict get $sizes rsil w] [dict get $sizes rsil l]]}
    }]
    return [finish $cell $spice $symbol [dict create \
        elaprim_generator resarray elaprim_dict $params elaprim_groups $groups \
        elaprim_array [lmap u [concat {*}$plan] {lindex $u 0}] \
        elaprim_rings [dict get $tie rings] elaprim_nominal $nominal]]
}

proc elaprim::resarray_device_params {size} {
    return [dict create w [dict get $size w]u l [dict get $size l]u b 0 m 1]
}
