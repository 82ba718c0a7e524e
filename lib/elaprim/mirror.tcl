namespace eval elaprim {
    # finger placement and channel routing, um
    variable mirror_gap 0.5
    variable mirror_track_pitch 0.6
    variable mirror_riser_pitch 0.8
    variable mirror_wire 0.3
}

proc elaprim::mirror_spec {} {
    return {
        {type nmos choice {nmos pmos}}
        {w 1.0 length 0.3 10}
        {l 2.0 length 0.4 10}
        {fingers 2 int 1 32}
        {ratio {1} list}
        {dummies 1 int 0 2}
        {style centroid choice {centroid interdigitated}}
        {ring none choice {none ptap ntap}}
    }
}

# Checks what the spec cannot and returns the finger count of each branch
# in port order (in, out1, out2 and so on).
proc elaprim::mirror_branches {params} {
    set ratio [dict get $params ratio]
    if {[catch {llength $ratio} outputs] || $outputs < 1 || $outputs > 8} {
        fail mirror ratio "'$ratio' is not a list of 1 to 8 output ratios"
    }
    set fingers [dict get $params fingers]
    set counts [list $fingers]
    set index 0
    foreach entry $ratio {
        incr index
        if {![string is integer -strict $entry] || $entry < 1 || $entry > 32} {
            fail mirror ratio "entry $index '$entry' is not a whole number 1 to 32"
        }
        lappend counts [expr {$entry * $fingers}]
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > 256} {
        fail mirror ratio "asks for $total fingers, more than 256"
    }
    if {[dict get $params style] eq "centroid" && $fingers % 2} {
        fail mirror fingers "$fingers is odd, and the centroid style splits every branch\
            evenly over its two rows"
    }
    # one row centres at most one branch with an odd finger count
    set odd [llength [lmap count $counts {expr {$count % 2 ? $count : [continue]}}]]
    if {$odd > 1} {
        fail mirror ratio "gives $odd branches an odd finger count ([join $counts {, }]),\
            and one row can centre only one of them"
    }
    return $counts
}

# The branches' fingers spread evenly along a sequence: each finger's place
# is its fractional position within its own branch. Branches are numbered
# from 0 (the reference).
proc elaprim::mirror_spread {counts} {
    set placed {}
    set branch 0
    foreach count $counts {
        for {set i 0} {$i < $count} {incr i} {
            lappend placed [list [expr {($i + 0.5) / $count}] $branch]
        }
        incr branch
    }
    return [lmap p [lsort -real -index 0 $placed] {lindex $p 1}]
}

# The rows of branch numbers. An interdigitated row is a palindrome of evenly
# spread pairs, with the unpaired fingers in the middle, so that every
# branch's centroid is at the centre in x when at most one count is odd. The
# centroid style's second row is the first reversed, so that the fingers at
# (row, column) and at the opposite row and column belong to one branch.
proc elaprim::mirror_rows {style counts} {
    if {$style eq "centroid"} {
        set row [mirror_spread [lmap c $counts {expr {$c / 2}}]]
        return [list $row [lreverse $row]]
    }
    set half [mirror_spread [lmap c $counts {expr {$c / 2}}]]
    set middle {}
    set branch 0
    foreach count $counts {
        if {$count % 2} {
            lappend middle $branch
        }
        incr branch
    }
    return [list [concat $half $middle [lreverse $half]]]
}

proc elaprim::mirror_branch_name {branch} {
    return [expr {$branch == 0 ? "in" : "out$branch"}]
}

proc elaprim::mirror {cell params} {
    set params [params mirror [mirror_spec] $params]
    check_fet mirror $params
    set counts [mirror_branches $params]
    set rows [mirror_rows [dict get $params style] $counts]

    begin $cell
    set layout [mirror_geometry $params $counts $rows]
    set groups [dict create]
    set array {}
    set instances {}
    set risers [dict create]
    set numbers {finger 0 dummy 0}
    foreach row $rows y [dict get $layout row_y] {
        set placed [mirror_row $layout $row $y [expr {$y == [lindex [dict get $layout row_y] 0]}] $numbers]
        set numbers [dict get $placed numbers]
        dict for {net names} [dict get $placed groups] {
            dict lappend groups $net {*}$names
        }
        lappend array {*}[dict get $placed array]
        lappend instances {*}[dict get $placed instances]
        dict for {net points} [dict get $placed risers] {
            dict lappend risers $net {*}$points
        }
    }
    mirror_risers $layout $risers
    mirror_pins $layout
    set rings [mirror_bulk $params $layout]

    # views
    set nets [dict get $layout nets]
    set spice [spice_text $cell [concat $nets b] $instances]
    set symbol [symbol_text $cell [concat {{in in}} \
        [lmap net [lrange $nets 1 end-1] {list $net out}] {{s inout} {b inout}}]]
    set group_list {}
    foreach net [lrange $nets 0 end-1] {
        lappend group_list [list $net [dict get $groups $net]]
    }
    return [finish $cell $spice $symbol [dict create \
        elaprim_generator mirror elaprim_dict $params elaprim_groups $group_list \
        elaprim_array $array elaprim_rings $rings]]
}

# The finger cell's terminals and the array's grid: a track per net below
# each row and the gate track above, and the risers left of the rows.
proc elaprim::mirror_geometry {params counts rows} {
    variable mirror_gap
    variable mirror_track_pitch
    variable mirror_riser_pitch
    variable mirror_wire
    set model sg13_hv_[dict get $params type]
    # Source and drain take no via of the kit's own, and a dummy's gate none
    # either, since those metal2 pads are under the minimum area at small sizes.
    set size [list w [dict get $params w] l [dict get $params l] nf 1 botc 0 \
                  viasrc 0 viadrn 0]
    set nets {}
    for {set branch 0} {$branch < [llength $counts]} {incr branch} {
        lappend nets [mirror_branch_name $branch]
    }
    lappend nets s

    # device cell and its terminals
    set device_cell [device $model probe -1000 -1000 $size]
    select cell probe
    delete
    set terminals [terminals_of $device_cell]
    lassign [dict get $terminals bbox] - - - height
    lassign [dict get [device_outline $device_cell diffusion] diffusion] - bottom - top
    # diffusion edges half a wire beyond the strip centres
    set pitch [expr {[lindex [dict get $terminals S] 0] - [lindex [dict get $terminals D] 0] \
        + $mirror_wire + $mirror_gap}]

    set tracks [llength $nets]
    set row_y {}
    set spans {}
    set y [expr {($tracks + 1) * $mirror_track_pitch}]
    foreach row $rows {
        lappend row_y $y
        lappend spans [list [expr {$y + $bottom}] [expr {$y + $top}]]
        set y [expr {$y + $height + ($tracks + 2) * $mirror_track_pitch}]
    }
    set riser_x [dict create]
    set x -1.0
    foreach net [expr {[llength $rows] > 1 ? $nets : "in"}] {
        dict set riser_x $net $x
        set x [expr {$x - $mirror_riser_pitch}]
    }
    return [dict create model $model size $size dummy_size [dict merge $size {viagate 0}] \
        dummies [dict get $params dummies] terminals $terminals height $height \
        pitch $pitch nets $nets row_y $row_y spans $spans riser_x $riser_x pin_x $x \
        device_params [dict create w [spice_value [dict get $params w]] \
            l [spice_value [dict get $params l]] ng 1]]
}

# y of a net's track below the row at y
proc elaprim::mirror_track {layout y net} {
    variable mirror_track_pitch
    return [expr {$y - ([lsearch -exact [dict get $layout nets] $net] + 1) * $mirror_track_pitch}]
}

# Places one row of fingers with dummies at its ends, and wires each finger
# to its tracks and gate track; the first row's tracks run out to the pins.
# Fingers and dummies are numbered on from the counts given.
proc elaprim::mirror_row {layout row y first numbers} {
    variable mirror_wire
    variable mirror_track_pitch
    set half [expr {$mirror_wire / 2.0}]
    set model [dict get $layout model]
    set terminals [dict get $layout terminals]
    lassign [dict get $terminals D] drain_x drain_y
    lassign [dict get $terminals S] source_x source_y
    lassign [dict get $terminals G] gate_x gate_y
    set dummies [lrepeat [dict get $layout dummies] -1]
    set groups [dict create]
    set array {}
    set instances {}
    set ends [dict create]
    set gates {}
    set column 0
    foreach branch [concat $dummies $row $dummies] {
        set x [expr {$column * [dict get $layout pitch]}]
        incr column
        if {$branch < 0} {
            dict incr numbers dummy
            set name dummy[dict get $numbers dummy]
            set drain_net s
            set gate_net s
        } else {
            dict incr numbers finger
            set name finger[dict get $numbers finger]
            set drain_net [mirror_branch_name $branch]
            set gate_net in
            dict lappend groups $drain_net $name
        }
        device $model $name $x $y [dict get $layout [expr {$branch < 0 ? "dummy_size" : "size"}]]
        lappend array $name
        lappend instances [list $name [list $drain_net $gate_net s b] $model \
            [dict get $layout device_params]]
        set sx [expr {$x + $source_x}]
        set gx [expr {$x + $gate_x}]
        set gy [expr {$y + $gate_y}]
        # drain and source stubs down to their tracks
        foreach {net tx ty} [list $drain_net [expr {$x + $drain_x}] [expr {$y + $drain_y}] \
                                  s $sx [expr {$y + $source_y}]] {
            set track_y [mirror_track $layout $y $net]
            # The stub stops at the strip's middle, since a wire's end would
            # pass the strip's top and come too near the gate pad of a 0.3 um
            # finger.
            rect metal1 [expr {$tx - $half}] [expr {$track_y - $half}] [expr {$tx + $half}] $ty
            via via1 $tx $track_y $mirror_wire
            dict lappend ends $net $tx
        }
        if {$branch < 0} {
            # gate pad to the source strip, at the pad's 0.21 um height
            set pad 0.105
            rect metal1 $gx [expr {$gy - $pad}] [expr {$sx + $half}] [expr {$gy + $pad}]
            rect metal1 [expr {$sx - $half}] [expr {$y + $source_y}] \
                [expr {$sx + $half}] [expr {$gy + $pad}]
        } else {
            lappend gates $gx
        }
    }

    # tracks, the first row's out to the pins
    set riser_x [dict get $layout riser_x]
    set risers [dict create]
    foreach net [dict get $layout nets] {
        set track_y [mirror_track $layout $y $net]
        set left [expr {$first ? [dict get $layout pin_x] : [dict get $riser_x $net]}]
        wire metal2 $mirror_wire $left $track_y [tcl::mathfunc::max {*}[dict get $ends $net]] $track_y
        if {[dict exists $riser_x $net]} {
            dict lappend risers $net $track_y
        }
    }
    # gate track, reached by the gates' own metal2 pads
    set gate_track [expr {$y + [dict get $layout height] + $mirror_track_pitch}]
    foreach gx $gates {
        wire metal2 $mirror_wire $gx [expr {$y + $gate_y}] $gx $gate_track
    }
    wire metal2 $mirror_wire [dict get $riser_x in] $gate_track \
        [tcl::mathfunc::max {*}$gates] $gate_track
    dict lappend risers in $gate_track
    return [dict create groups $groups array $array instances $instances risers $risers \
        numbers $numbers]
}

# metal3 risers joining each net's tracks across the rows
proc elaprim::mirror_risers {layout risers} {
    variable mirror_wire
    dict for {net points} $risers {
        set rx [dict get $layout riser_x $net]
        wire metal3 $mirror_wire $rx [tcl::mathfunc::min {*}$points] \
            $rx [tcl::mathfunc::max {*}$points]
        foreach py $points {
            via via2 $rx $py $mirror_wire
        }
    }
}

# ports in subcircuit order at the left ends of the first row's tracks
proc elaprim::mirror_pins {layout} {
    variable mirror_wire
    set half [expr {$mirror_wire / 2.0}]
    set pin_x [dict get $layout pin_x]
    set y [lindex [dict get $layout row_y] 0]
    foreach net [dict get $layout nets] {
        set track_y [mirror_track $layout $y $net]
        pin $net metal2 [expr {$pin_x - $half}] [expr {$track_y - $half}] \
            [expr {$pin_x + $half}] [expr {$track_y + $half}] \
            [expr {$net eq "in" ? "in" : ($net eq "s" ? "inout" : "out")}]
    }
}

# The bulk is tied by a ring, or else by tap strips, the gap below the
# bottom track and, where latch-up reach needs it, above the top gate
# track; returns the rings drawn.
proc elaprim::mirror_bulk {params layout} {
    variable ring_clearance
    set type [dict get $params type]
    set ring [dict get $params ring]
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {$ring ne "none"} {
        set width 0.6
        set inner [list [expr {$x0 - $ring_clearance}] [expr {$y0 - $ring_clearance}] \
                        [expr {$x1 + $ring_clearance}] [expr {$y1 + $ring_clearance}]]
        if {$type eq "pmos"} {
            rect nwell {*}$inner
        }
        ring_draw $ring {*}$inner $width b
        return [list [list $ring b {*}$inner $width]]
    }
    set strips [bulk_strips mirror $type $x0 $y0 $x1 $y1 1.0 [dict get $layout spans]]
    lassign [lindex $strips 0] - bottom - top
    if {$type eq "pmos"} {
        set upper [expr {max($y1, [lindex $strips end 3])}]
        rect nwell [expr {$x0 - 0.4}] [expr {$bottom - 0.4}] [expr {$x1 + 0.4}] [expr {$upper + 0.4}]
    }
    pin b metal1 $x0 $bottom $x1 $top
    return {}
}
