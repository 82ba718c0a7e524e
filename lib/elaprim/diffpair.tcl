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

# device cell outline from its lower-left
proc elaprim::diffpair_outline {name} {
    variable current
    load $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    set result [dict create]
    foreach {key layers} {
        diffusion hvndiff,hvpdiff,hvnmos,hvpmos,hvndiffc,hvpdiffc
        extent poly,polycont,metal1,metal2
        pad polycont
        strip metal1
        landing metal2
    } {
        set area [list $x0 $y0 $x1 $y1]
        if {$key in {strip landing}} {
            lassign [dict get $result diffusion] p0 q0 p1 q1
            set area [list [expr {$x0 + $p0}] [expr {$y0 + $q0}] [expr {$x0 + $p1}] [expr {$y0 + $q1}]]
        }
        box {*}[coords {*}$area]
        select clear
        select area $layers
        if {[catch {select bbox} found] || [llength $found] != 4} {
            load $current
            error "elaprim: device cell $name has no $layers"
        }
        lassign $found p0 q0 p1 q1
        dict set result $key [list [expr {$p0 - $x0}] [expr {$q0 - $y0}] \
                                   [expr {$p1 - $x0}] [expr {$q1 - $y0}]]
    }
    select clear
    load $current
    return $result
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
    variable diffpair_finger_gap
    variable diffpair_row_gap
    variable diffpair_track_pitch
    variable diffpair_track_clearance
    variable diffpair_column_margin
    variable diffpair_wire_width
    variable diffpair_ring_width
    variable diffpair_via_size
    variable ring_clearance
    set params [params diffpair [diffpair_spec] $params]
    check_fet diffpair $params
    diffpair_check $params
    dict with params {}
    set kind sg13_hv_$type
    set dummy [expr {$tail eq "shared" ? "s" : "b"}]
    set source [expr {$tail eq "shared" ? {a s b s} : {a sa b sb}}]
    set wire $diffpair_wire_width
    set cut $diffpair_via_size
    set pitch $diffpair_track_pitch
    set half [expr {$wire / 2.0}]
    set directions {da out db out ga in gb in s inout sa inout sb inout b inout}

    begin $cell

    # device outlines
    # Draw one gate pad per finger, facing its channel, and no via1 on it,
    # since an unused pad is under M1.d and the kit's pad metal2 under M2.d.
    set sizes {}
    set outlines {}
    foreach contacts {{topc 0 botc 1} {topc 1 botc 0}} {
        set size [dict merge [dict create w $w l $l nf 1 m 1 viagate 0] $contacts]
        set name [device $kind probe -1000 -1000 $size]
        select cell probe
        delete
        lappend sizes $size
        lappend outlines [diffpair_outline $name]
    }
    lassign [dict get [lindex $outlines 0] diffusion] diffusion_left diffusion_bottom diffusion_right diffusion_top
    lassign [dict get [lindex $outlines 1] diffusion] other_left other_bottom other_right other_top
    if {abs($other_left - $diffusion_left) > 1e-6 || abs($other_right - $diffusion_right) > 1e-6
            || abs(($other_top - $other_bottom) - ($diffusion_top - $diffusion_bottom)) > 1e-6} {
        error "elaprim: the two $kind fingers of $cell differ in diffusion"
    }
    set width [expr {$diffusion_right - $diffusion_left}]
    set step [expr {$width + $diffpair_finger_gap}]
    # strip areas against M1.d and M2.d
    lassign [dict get [lindex $outlines 0] strip] - strip_bottom - strip_top
    set narrow_metal1 [expr {($strip_top - $strip_bottom) * 0.3 < 0.09 - 1e-9}]
    lassign [dict get [lindex $outlines 0] landing] - landing_bottom - landing_top
    set narrow_metal2 [expr {($landing_top - $landing_bottom) * 0.2 < 0.144 - 1e-9}]
    set extents {}
    set placed {}
    foreach outline $outlines {
        lassign [dict get $outline diffusion] - bottom - top
        set middle [expr {($bottom + $top) / 2.0}]
        dict set outline middle $middle
        lassign [dict get $outline extent] x0 y0 x1 y1
        if {$narrow_metal2} {
            set y0 [expr {min($y0, $middle - 0.25)}]
            set y1 [expr {max($y1, $middle + 0.25)}]
        }
        lappend extents [list $y0 $y1]
        lappend placed $outline
    }
    set outlines $placed
    lassign $extents lower upper
    set origins [list 0.0 [expr {[lindex $lower 1] - [lindex $upper 0] + $diffpair_row_gap}]]
    set rows [diffpair_rows $fingers $dummies]
    set slots [llength [lindex $rows 0]]
    set array_right [expr {($slots - 1) * $step + $width}]

    # fingers, one kit instance each
    set members [dict create a {} b {} dummy {}]
    set links {}
    set instances {}
    foreach row $rows origin $origins size $sizes outline $outlines number {0 1} {
        set k 0
        foreach device $row {
            set x [expr {$k * $step - $diffusion_left}]
            incr k
            set instance $device[expr {[llength [dict get $members $device]] + 1}]
            device $kind $instance $x $origin $size
            dict lappend members $device $instance
            set left_strip [expr {$x + $diffusion_left + $half}]
            set right_strip [expr {$x + $diffusion_right - $half}]
            set strip_y [expr {$origin + [dict get $outline middle]}]
            lassign [dict get $outline strip] - strip_bottom - strip_top
            # widen narrow metal1 strips
            if {$narrow_metal1} {
                rect metal1 [expr {$x + $diffusion_left - 0.15}] [expr {$origin + $strip_bottom}] \
                    [expr {$x + $diffusion_left + $wire}] [expr {$origin + $strip_top}]
                rect metal1 [expr {$x + $diffusion_right - $wire}] [expr {$origin + $strip_bottom}] \
                    [expr {$x + $diffusion_right + 0.15}] [expr {$origin + $strip_top}]
            }
            # landing pads on narrow metal2
            if {$narrow_metal2} {
                foreach strip [list $left_strip $right_strip] {
                    rect metal2 [expr {$strip - $half}] [expr {$strip_y - 0.25}] \
                        [expr {$strip + $half}] [expr {$strip_y + 0.25}]
                }
            }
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
            if {$device eq "dummy"} {
                set nodes [list $dummy $dummy $dummy b]
            } else {
                set nodes [list $drain $gate $other b]
            }
            lappend instances [list $instance $nodes $kind \
                [dict create w [spice_value $w] l [spice_value $l] ng 1]]
        }
    }

    # channel tracks
    set bulk_track [expr {$dummy eq "b" && $dummies > 0}]
    set channels [diffpair_channels $tail $bulk_track]
    set track_y [dict create]
    foreach nets $channels origin $origins number {0 1} {
        set t 0
        foreach net $nets {
            if {$number == 0} {
                set y [expr {$origin + [lindex $lower 0] - $diffpair_track_clearance - $t * $pitch}]
            } else {
                set y [expr {$origin + [lindex $upper 1] + $diffpair_track_clearance + $t * $pitch}]
            }
            dict set track_y $number,$net $y
            incr t
        }
    }

    # riser columns, mirrored
    set left_nets [list ga da [dict get $source a]]
    set right_nets [list gb db [dict get $source b]]
    if {$bulk_track && $ring eq "none"} {
        lappend left_nets b
        lappend right_nets b
    }
    set columns [dict create]
    set k 0
    foreach net $left_nets {
        dict lappend columns $net [expr {-$diffpair_column_margin - $k * $pitch}]
        incr k
    }
    set k 0
    foreach net $right_nets {
        dict lappend columns $net [expr {$array_right + $diffpair_column_margin + $k * $pitch}]
        incr k
    }

    # gate and strip stubs
    set reach [dict create]
    foreach link $links {
        lassign $link number what net x y
        set track [dict get $track_y $number,$net]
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
                via via2 $x [dict get $track_y $number,$net] $cut
            }
            wire metal3 $wire $x [dict get $track_y 0,$net] $x [dict get $track_y 1,$net]
        }
    }
    dict for {key xs} $reach {
        lassign [split $key ,] number net
        set track [dict get $track_y $key]
        if {$net eq "b" && $ring eq "none"} {
            lappend xs {*}[dict get $columns b]
        }
        wire metal2 $wire [tcl::mathfunc::min {*}$xs] $track [tcl::mathfunc::max {*}$xs] $track
    }

    # ports in subcircuit order
    set centre [expr {([lindex $origins 0] + [lindex $lower 0] + [lindex $origins 1] + [lindex $upper 1]) / 2.0}]
    set ports [concat [list da ga] [expr {$tail eq "shared" ? {} : "sa"}] \
        [list db gb] [expr {$tail eq "shared" ? "s" : "sb"}]]
    foreach net $ports {
        set x [lindex [dict get $columns $net] 0]
        pin $net metal3 [expr {$x - $half}] [expr {$centre - $pitch / 2.0}] \
            [expr {$x + $half}] [expr {$centre + $pitch / 2.0}] [dict get $directions $net]
    }
    lappend ports b

    # bulk ring or tap bar
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set tap [dict get {nmos ptap pmos ntap} $type]
    set rings {}
    if {$ring ne "none"} {
        set inner [list [expr {$bx0 - $ring_clearance}] [expr {$by0 - $ring_clearance}] [expr {$bx1 + $ring_clearance}] [expr {$by1 + $ring_clearance}]]
        if {$type eq "pmos"} {
            rect nwell {*}$inner
        }
        ring_draw $ring {*}$inner $diffpair_ring_width b
        set rings [list [list $ring b {*}$inner $diffpair_ring_width]]
        # dummy tracks to the ring
        if {$bulk_track} {
            set bar [expr {$diffpair_ring_width / 2.0}]
            set left_bar [expr {[lindex $inner 0] - $bar}]
            set right_bar [expr {[lindex $inner 2] + $bar}]
            foreach number {0 1} {
                set track [dict get $track_y $number,b]
                wire metal2 $wire $left_bar $track $right_bar $track
                via via1 $left_bar $track $cut
                via via1 $right_bar $track $cut
            }
        }
    } else {
        set tie_top [expr {$by0 - 0.6}]
        set tie_bottom [expr {$tie_top - 0.6}]
        rect $tap [expr {$bx0 - 0.1}] [expr {$tie_bottom - 0.1}] [expr {$bx1 + 0.1}] [expr {$tie_top + 0.1}]
        rect ${tap}c $bx0 $tie_bottom $bx1 $tie_top
        rect metal1 $bx0 $tie_bottom $bx1 $tie_top
        set tie [expr {($tie_top + $tie_bottom) / 2.0}]
        if {[dict exists $columns b]} {
            foreach x [dict get $columns b] {
                stack 1 3 $x $tie $cut
                rect metal2 [expr {$x - $half}] [expr {$tie - $half}] [expr {$x + $half}] [expr {$tie + $half}]
                via via2 $x [dict get $track_y 0,b] $cut
                via via2 $x [dict get $track_y 1,b] $cut
                wire metal3 $wire $x $tie $x [dict get $track_y 1,b]
            }
        }
        if {$type eq "pmos"} {
            rect nwell [expr {$bx0 - 0.5}] [expr {$tie_bottom - 0.5}] [expr {$bx1 + 0.5}] [expr {$by1 + 0.5}]
        }
        pin b metal1 $bx0 $tie_bottom $bx1 $tie_top
    }

    # views
    set spice [spice_text $cell $ports $instances]
    set symbol [symbol_text $cell [lmap p $ports {list $p [dict get $directions $p]}]]
    set groups [list [list a [dict get $members a]] [list b [dict get $members b]]]
    set array [concat [dict get $members a] [dict get $members b] [dict get $members dummy]]
    return [finish $cell $spice $symbol [dict create \
        elaprim_generator diffpair elaprim_dict $params elaprim_groups $groups \
        elaprim_array $array elaprim_rings $rings]]
}
