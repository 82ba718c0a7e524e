namespace eval elaprim {
    # placement and routing, um
    variable diffpair_finger_gap 0.5
    variable diffpair_row_gap 1.0
    variable diffpair_track_pitch 0.6
    variable diffpair_track_clearance 0.5
    variable diffpair_column_margin 0.75
    variable diffpair_wire_width 0.3
    variable diffpair_ring_width 0.6
    # single-cut vias
    variable diffpair_via_size 0.2
}

proc elaprim::diffpair_spec {} {
    return {
        {type nmos choice {nmos pmos}}
        {w 1.0 length 0.35 10}
        {l 0.5 length 0.4 10}
        {fingers 2 int 2 16}
        {dummies 1 int 0 2}
        {tail shared choice {shared none}}
        {ring none choice {none ptap ntap}}
    }
}

# Below w 0.35 um Magic's hv device puts the gate pad 0.16 um from the
# contact strip (M1.b), so the spec starts w there rather than at the kit's
# 0.3 um. Lengths and rings are held by elaprim::check_fet.
proc elaprim::diffpair_check {params} {
    set fingers [dict get $params fingers]
    if {$fingers % 2} {
        fail diffpair fingers "$fingers is odd; two rows need an even count per device"
    }
}

# Both rows hold f/2 fingers of each device in a checkerboard, the upper row
# the complement of the lower. With f even the lower row reads the same
# complemented backwards, so the array is point-symmetric for each device.
proc elaprim::diffpair_rows {fingers dummies} {
    set lower {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend lower [expr {$i % 2 ? "b" : "a"}]
    }
    set upper [lmap device $lower {expr {$device eq "a" ? "b" : "a"}}]
    set ends [lrepeat $dummies dummy]
    return [list [concat $ends $lower $ends] [concat $ends $upper $ends]]
}

# Nets of each row's channel, nearest the row first. The upper channel
# swaps each pair, so that a net of A and its twin of B lie at the same
# summed distance from their fingers.
proc elaprim::diffpair_channels {tail bulk} {
    set lower {ga gb da db}
    if {$tail eq "shared"} {
        lappend lower s
    } else {
        lappend lower sa sb
    }
    if {$bulk} {
        lappend lower b
    }
    set swap {ga gb gb ga da db db da sa sb sb sa}
    set upper [lmap net $lower {expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}}]
    return [list $lower $upper]
}

proc elaprim::diffpair {cell params} {
    set params [params diffpair [diffpair_spec] $params]
    check_fet diffpair $params
    diffpair_check $params
    set tail [dict get $params tail]
    set ring [dict get $params ring]
    set dummies [dict get $params dummies]
    set bulk_track [expr {$tail ne "shared" && $dummies > 0}]

    begin $cell
    set geometry [diffpair_geometry $cell $params]
    set rows [diffpair_rows [dict get $params fingers] $dummies]
    set placed [diffpair_place $geometry $rows $tail]
    dict set geometry right [dict get $placed right]
    set tracks [diffpair_tracks $geometry [diffpair_channels $tail $bulk_track]]
    set columns [diffpair_columns $geometry $tail [expr {$bulk_track && $ring eq "none"}]]
    diffpair_wire [dict get $placed links] $tracks $columns $ring
    set ports [diffpair_pins $geometry $tail $columns]
    set rings [diffpair_bulk $params $geometry $tracks $columns $bulk_track]

    # views
    set directions [diffpair_directions]
    set spice [spice_text $cell $ports [dict get $placed instances]]
    set symbol [symbol_text $cell [lmap p $ports {list $p [dict get $directions $p]}]]
    set members [dict get $placed members]
    set groups [list [list a [dict get $members a]] [list b [dict get $members b]]]
    set array [concat [dict get $members a] [dict get $members b] [dict get $members dummy]]
    return [finish $cell $spice $symbol [dict create \
        elaprim_generator diffpair elaprim_dict $params elaprim_groups $groups \
        elaprim_array $array elaprim_rings $rings]]
}

proc elaprim::diffpair_directions {} {
    return {da out db out ga in gb in s inout sa inout sb inout b inout}
}

# Outlines of the two finger cells, one with its gate pad below and one
# above, and the rows' origins. The extents grow where narrow strips get
# metal2 landing pads.
proc elaprim::diffpair_geometry {cell params} {
    variable diffpair_finger_gap
    variable diffpair_row_gap
    set kind sg13_hv_[dict get $params type]
    # Draw one gate pad per finger, facing its channel, and no via1 on it,
    # since an unused pad is under M1.d and the kit's pad metal2 under M2.d.
    set sizes {}
    set outlines {}
    foreach contacts {{topc 0 botc 1} {topc 1 botc 0}} {
        set size [dict merge [dict create w [dict get $params w] l [dict get $params l] \
            nf 1 m 1 viagate 0] $contacts]
        set name [device $kind probe -1000 -1000 $size]
        select cell probe
        delete
        lappend sizes $size
        lappend outlines [device_outline $name]
    }
    lassign [dict get [lindex $outlines 0] diffusion] left bottom right top
    lassign [dict get [lindex $outlines 1] diffusion] other_left other_bottom other_right other_top
    if {abs($other_left - $left) > 1e-6 || abs($other_right - $right) > 1e-6
            || abs(($other_top - $other_bottom) - ($top - $bottom)) > 1e-6} {
        error "elaprim: the two $kind fingers of $cell differ in diffusion"
    }
    set width [expr {$right - $left}]

    # strip areas against M1.d and M2.d
    lassign [dict get [lindex $outlines 0] strip] - strip_bottom - strip_top
    set narrow_metal1 [expr {($strip_top - $strip_bottom) * 0.3 < 0.09 - 1e-9}]
    lassign [dict get [lindex $outlines 0] landing] - landing_bottom - landing_top
    set narrow_metal2 [expr {($landing_top - $landing_bottom) * 0.2 < 0.144 - 1e-9}]

    set extents {}
    set placed {}
    foreach outline $outlines {
        lassign [dict get $outline diffusion] - low - high
        set middle [expr {($low + $high) / 2.0}]
        dict set outline middle $middle
        lassign [dict get $outline extent] x0 y0 x1 y1
        if {$narrow_metal2} {
            set y0 [expr {min($y0, $middle - 0.25)}]
            set y1 [expr {max($y1, $middle + 0.25)}]
        }
        lappend extents [list $y0 $y1]
        lappend placed $outline
    }
    lassign $extents lower upper
    set origins [list 0.0 [expr {[lindex $lower 1] - [lindex $upper 0] + $diffpair_row_gap}]]
    return [dict create kind $kind sizes $sizes outlines $placed left $left right $right \
        width $width step [expr {$width + $diffpair_finger_gap}] \
        narrow_metal1 $narrow_metal1 narrow_metal2 $narrow_metal2 \
        lower $lower upper $upper origins $origins]
}

# Places one kit instance per finger and returns the instances, the
# fingers of each device, the array's right edge and the links from pads
# and strips to the nets of the channels.
proc elaprim::diffpair_place {geometry rows tail} {
    variable diffpair_wire_width
    set half [expr {$diffpair_wire_width / 2.0}]
    set dummy [expr {$tail eq "shared" ? "s" : "b"}]
    set source [expr {$tail eq "shared" ? {a s b s} : {a sa b sb}}]
    set kind [dict get $geometry kind]
    set left [dict get $geometry left]
    set right [dict get $geometry right]
    set step [dict get $geometry step]
    set w [dict get [lindex [dict get $geometry sizes] 0] w]
    set l [dict get [lindex [dict get $geometry sizes] 0] l]
    set members [dict create a {} b {} dummy {}]
    set links {}
    set instances {}
    foreach row $rows origin [dict get $geometry origins] size [dict get $geometry sizes] \
            outline [dict get $geometry outlines] number {0 1} {
        set k 0
        foreach device $row {
            set x [expr {$k * $step - $left}]
            incr k
            set instance $device[expr {[llength [dict get $members $device]] + 1}]
            device $kind $instance $x $origin $size
            dict lappend members $device $instance
            diffpair_pads $geometry $outline $x $origin
            set left_strip [expr {$x + $left + $half}]
            set right_strip [expr {$x + $right - $half}]
            set strip_y [expr {$origin + [dict get $outline middle]}]
            lassign [dict get $outline pad] p0 q0 p1 q1
            set pad [list [expr {$x + ($p0 + $p1) / 2.0}] [expr {$origin + ($q0 + $q1) / 2.0}]]
            # drain strip per device and row
            if {$device eq "dummy"} {
                set gate $dummy
                set drain $dummy
                set other $dummy
                set drain_x $left_strip
                set other_x $right_strip
            } else {
                set gate g$device
                set drain d$device
                set other [dict get $source $device]
                set outer [expr {($device eq "a") == ($number == 0)}]
                set drain_x [expr {$outer ? $left_strip : $right_strip}]
                set other_x [expr {$outer ? $right_strip : $left_strip}]
            }
            lappend links [list $number gate $gate {*}$pad] \
                [list $number strip $drain $drain_x $strip_y] \
                [list $number strip $other $other_x $strip_y]
            lappend instances [list $instance [list $drain $gate $other b] $kind \
                [dict create w [spice_value $w] l [spice_value $l] ng 1]]
        }
    }
    set slots [llength [lindex $rows 0]]
    return [dict create instances $instances members $members links $links \
        right [expr {($slots - 1) * $step + [dict get $geometry width]}]]
}

# widened metal1 strips and metal2 landing pads of one finger
proc elaprim::diffpair_pads {geometry outline x origin} {
    variable diffpair_wire_width
    set wire $diffpair_wire_width
    set half [expr {$wire / 2.0}]
    set left [expr {$x + [dict get $geometry left]}]
    set right [expr {$x + [dict get $geometry right]}]
    if {[dict get $geometry narrow_metal1]} {
        lassign [dict get $outline strip] - strip_bottom - strip_top
        rect metal1 [expr {$left - 0.15}] [expr {$origin + $strip_bottom}] \
            [expr {$left + $wire}] [expr {$origin + $strip_top}]
        rect metal1 [expr {$right - $wire}] [expr {$origin + $strip_bottom}] \
            [expr {$right + 0.15}] [expr {$origin + $strip_top}]
    }
    if {[dict get $geometry narrow_metal2]} {
        set strip_y [expr {$origin + [dict get $outline middle]}]
        foreach strip [list [expr {$left + $half}] [expr {$right - $half}]] {
            rect metal2 [expr {$strip - $half}] [expr {$strip_y - 0.25}] \
                [expr {$strip + $half}] [expr {$strip_y + 0.25}]
        }
    }
}

# channel track heights, keyed by row number and net
proc elaprim::diffpair_tracks {geometry channels} {
    variable diffpair_track_pitch
    variable diffpair_track_clearance
    set tracks [dict create]
    foreach nets $channels origin [dict get $geometry origins] number {0 1} {
        set t 0
        foreach net $nets {
            if {$number == 0} {
                set y [expr {$origin + [lindex [dict get $geometry lower] 0] \
                    - $diffpair_track_clearance - $t * $diffpair_track_pitch}]
            } else {
                set y [expr {$origin + [lindex [dict get $geometry upper] 1] \
                    + $diffpair_track_clearance + $t * $diffpair_track_pitch}]
            }
            dict set tracks $number,$net $y
            incr t
        }
    }
    return $tracks
}

# riser columns, mirrored: device a's nets on the left, b's on the right
proc elaprim::diffpair_columns {geometry tail bulk} {
    variable diffpair_column_margin
    variable diffpair_track_pitch
    set source [expr {$tail eq "shared" ? {a s b s} : {a sa b sb}}]
    set left_nets [list ga da [dict get $source a]]
    set right_nets [list gb db [dict get $source b]]
    if {$bulk} {
        lappend left_nets b
        lappend right_nets b
    }
    set columns [dict create]
    foreach nets [list $left_nets $right_nets] \
            start [list [expr {-$diffpair_column_margin}] \
                        [expr {[dict get $geometry right] + $diffpair_column_margin}]] \
            sense {-1 1} {
        set k 0
        foreach net $nets {
            dict lappend columns $net [expr {$start + $sense * $k * $diffpair_track_pitch}]
            incr k
        }
    }
    return $columns
}

# gate and strip stubs to the tracks, risers, and the tracks themselves
proc elaprim::diffpair_wire {links tracks columns ring} {
    variable diffpair_wire_width
    variable diffpair_via_size
    set wire $diffpair_wire_width
    set cut $diffpair_via_size
    set half [expr {$wire / 2.0}]
    set reach [dict create]
    foreach link $links {
        lassign $link number what net x y
        set track [dict get $tracks $number,$net]
        if {$what eq "gate"} {
            # Start at the pad's centre: a wire's end would reach past the
            # pad towards the contact strips (M1.b).
            set beyond [expr {$track > $y ? $track + $half : $track - $half}]
            rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $beyond
            via via1 $x $track $cut
        } else {
            via via2 $x $y $cut
            wire metal3 $wire $x $y $x $track
            via via2 $x $track $cut
        }
        dict lappend reach $number,$net $x
    }
    dict for {net xs} $columns {
        if {$net eq "b"} {
            continue
        }
        foreach x $xs {
            foreach number {0 1} {
                dict lappend reach $number,$net $x
                via via2 $x [dict get $tracks $number,$net] $cut
            }
            wire metal3 $wire $x [dict get $tracks 0,$net] $x [dict get $tracks 1,$net]
        }
    }
    dict for {key xs} $reach {
        lassign [split $key ,] number net
        set track [dict get $tracks $key]
        if {$net eq "b" && $ring eq "none"} {
            lappend xs {*}[dict get $columns b]
        }
        wire metal2 $wire [tcl::mathfunc::min {*}$xs] $track [tcl::mathfunc::max {*}$xs] $track
    }
}

# port pins on the risers at the array's mid-height, in subcircuit order;
# returns the ports with the bulk last
proc elaprim::diffpair_pins {geometry tail columns} {
    variable diffpair_wire_width
    variable diffpair_track_pitch
    set half [expr {$diffpair_wire_width / 2.0}]
    set pitch $diffpair_track_pitch
    lassign [dict get $geometry origins] lower_origin upper_origin
    set centre [expr {($lower_origin + [lindex [dict get $geometry lower] 0] \
        + $upper_origin + [lindex [dict get $geometry upper] 1]) / 2.0}]
    set ports [concat [list da ga] [expr {$tail eq "shared" ? {} : "sa"}] \
        [list db gb] [expr {$tail eq "shared" ? "s" : "sb"}]]
    set directions [diffpair_directions]
    foreach net $ports {
        set x [lindex [dict get $columns $net] 0]
        pin $net metal3 [expr {$x - $half}] [expr {$centre - $pitch / 2.0}] \
            [expr {$x + $half}] [expr {$centre + $pitch / 2.0}] [dict get $directions $net]
    }
    lappend ports b
    return $ports
}

# The bulk is tied by a ring, or else by tap strips; returns the rings drawn.
proc elaprim::diffpair_bulk {params geometry tracks columns bulk_track} {
    variable diffpair_ring_width
    variable diffpair_wire_width
    variable diffpair_via_size
    variable ring_clearance
    set type [dict get $params type]
    set ring [dict get $params ring]
    set wire $diffpair_wire_width
    set cut $diffpair_via_size
    set half [expr {$wire / 2.0}]
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    if {$ring ne "none"} {
        set inner [list [expr {$bx0 - $ring_clearance}] [expr {$by0 - $ring_clearance}] \
            [expr {$bx1 + $ring_clearance}] [expr {$by1 + $ring_clearance}]]
        if {$type eq "pmos"} {
            rect nwell {*}$inner
        }
        ring_draw $ring {*}$inner $diffpair_ring_width b
        # dummy tracks to the ring
        if {$bulk_track} {
            set bar [expr {$diffpair_ring_width / 2.0}]
            set left_bar [expr {[lindex $inner 0] - $bar}]
            set right_bar [expr {[lindex $inner 2] + $bar}]
            foreach number {0 1} {
                set track [dict get $tracks $number,b]
                wire metal2 $wire $left_bar $track $right_bar $track
                via via1 $left_bar $track $cut
                via via1 $right_bar $track $cut
            }
        }
        return [list [list $ring b {*}$inner $diffpair_ring_width]]
    }

    set strips [bulk_strips diffpair $type $bx0 $by0 $bx1 $by1 0.6 [diffpair_spans $geometry]]
    lassign [lindex $strips 0] - tie_bottom - tie_top
    set tie [expr {($tie_top + $tie_bottom) / 2.0}]
    if {[dict exists $columns b]} {
        foreach x [dict get $columns b] {
            stack 1 3 $x $tie $cut
            rect metal2 [expr {$x - $half}] [expr {$tie - $half}] [expr {$x + $half}] [expr {$tie + $half}]
            via via2 $x [dict get $tracks 0,b] $cut
            via via2 $x [dict get $tracks 1,b] $cut
            wire metal3 $wire $x $tie $x [dict get $tracks 1,b]
        }
    }
    if {$type eq "pmos"} {
        set top [expr {max($by1, [lindex $strips end 3])}]
        rect nwell [expr {$bx0 - 0.5}] [expr {$tie_bottom - 0.5}] [expr {$bx1 + 0.5}] [expr {$top + 0.5}]
    }
    pin b metal1 $bx0 $tie_bottom $bx1 $tie_top
    return {}
}

# diffusion of each row in y
proc elaprim::diffpair_spans {geometry} {
    return [lmap origin [dict get $geometry origins] outline [dict get $geometry outlines] {
        lassign [dict get $outline diffusion] - bottom - top
        list [expr {$origin + $bottom}] [expr {$origin + $top}]
    }]
}
