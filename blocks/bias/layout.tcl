namespace eval bias {
    variable cell bias_gen
    variable script_folder [file dirname [file normalize [info script]]]
    # spacing and widths, um
    variable cell_gap 1.0
    # two cells with ntap rings carry nBuLay under their wells, which must lie
    # 1.5 um apart (NBL.b)
    variable ntap_gap 1.6
    variable channel_margin 1.0
    variable rail_width 2.0
    variable rail_clearance 0.7
    variable track_pitch 0.6
    variable track_clearance 0.8
    variable wire 0.3
    # Stubs from both columns cross the channel at their pins' heights, so
    # pins of different nets on opposite sides are kept a full pitch apart.
    variable stub_pitch 0.6
    variable nudge 0.05

    # Cells left of the channel are flipped so that their pins face it, and an
    # inverted cell is also turned upside down, which moves its pins from its
    # bottom to its top. Each column is stacked upwards in the order given, and
    # each entry names the net on every port of its cell. The start-up cells
    # come last in their columns, so that the fault no_startup moves no other
    # cell. A diffpair cell has its pins on Metal3 risers at both of its
    # sides, and stands upright in the right column (see bias::pair_outline).
    variable columns {
        left {
            {xsink mirror_bias_sink inverted {in nmos_gate out1 iclk out2 start s vss b vss}}
            {xresistor resarray_bias upright {p1 resistor n1 vss p2 replica_source n2 vss p3 cref n3 vbn sub vss}}
            {xstart mirror_bias_start upright {in start out1 pmos_gate s vss b vss}}
            {xdrop mirror_bias_drop upright {in drop out1 drop s vdd b vdd}}
        }
        right {
            {xsource mirror_bias_source upright {in pmos_gate out1 nmos_gate out2 itail out3 ireg out4 cref s vdd b vdd}}
            {xcore mirror_bias_core upright {in nmos_gate out1 multiplier_drain s resistor b vss}}
            {xcascode mirror_bias_cascode upright {in vbn out1 pmos_gate s multiplier_drain b vss}}
            {xreplica mirror_bias_replica upright {in vbn out1 vbn s replica_source b vss}}
            {xkick mirror_bias_kick inverted {in start out1 start s start b vdd}}
            {xpull diffpair_bias_pull upright {da pull_mid ga cref sa drop db start gb cref sb pull_mid b vdd}}
        }
    }
    # ports in subcircuit order, the rails first
    variable ports {vdd inout vss inout itail out iclk out ireg out vbn out cref out}
    variable rails {vss left vdd right}
    variable probes {nmos_gate pmos_gate start drop}
    variable ring_nets {ptap vss ntap vdd}
}

# sub-cells

# size, pins and rings of a built cell
proc bias::outline {name} {
    variable cell
    set path [file join [elaprim::configure -build] mag $name.mag]
    if {![file readable $path]} {
        error "sub-cell $name is missing: no $path (make cells builds it)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    load [file rootname $path]
    select top cell
    lassign [box values] llx lly urx ury

    # ring inner boxes from the lower-left
    set rings [dict create]
    if {![catch {property elaprim_rings} list]} {
        foreach ring $list {
            lassign $ring kind label x0 y0 x1 y1 width
            dict set rings $label [list $kind [expr {$x0 - $llx}] [expr {$y0 - $lly}] \
                [expr {$x1 - $llx}] [expr {$y1 - $lly}] $width]
        }
    }
    set generator ""
    catch {set generator [property elaprim_generator]}
    # pin centres from the lower-left
    set pins [dict create]
    foreach label [elaprim::label_names] {
        # Stubs land on the pins with Via2, so a pin off Metal2 is refused,
        # except the Metal3 risers of a diffpair, which bias::pair_outline
        # reaches on Metal3 and Metal4.
        set layer [expr {$generator eq "diffpair" ? "metal3" : "metal2"}]
        if {![dict exists $rings $label]
                && ![regexp -line "^rlabel $layer .* $label\$" $text]} {
            load $cell
            error "sub-cell $name: port $label is not on $layer"
        }
        findlabel $label
        lassign [box values] x0 y0 x1 y1
        dict set pins $label [list [expr {($x0 + $x1) / 2.0 - $llx}] [expr {($y0 + $y1) / 2.0 - $lly}]]
    }
    load $cell
    if {[dict size $pins] == 0} {
        error "sub-cell $name in $path has no ports"
    }
    return [dict create width [expr {$urx - $llx}] height [expr {$ury - $lly}] \
                pins $pins rings $rings generator $generator ports [dict keys $pins]]
}

# The pins of a diffpair lie on Metal3 risers on both sides of its array, all
# at one height, and a Metal3 stub from an inner riser would cross the outer
# ones. Each net of the cell therefore gets its own height near the labels.
# A net on the outermost left riser alone takes a Metal3 stub from it. Every
# other net takes a Metal4 line with a Via3 on each of its risers: a net of
# this cell alone ends there, and a net that leaves the cell runs on to a
# Via3 half the channel margin left of the cell, where its Metal3 stub
# starts. The cell stands upright in the right column, so its left side
# faces the channel.
proc bias::pair_outline {instance side orientation outline nets counts} {
    variable stub_pitch
    variable channel_margin
    if {$side ne "right" || $orientation ne "upright"} {
        error "$instance: a diffpair cell stands upright in the right column"
    }
    set rings [dict get $outline rings]
    set risers {}
    set pins [dict create]
    dict for {port point} [dict get $outline pins] {
        if {[dict exists $rings $port]} {
            dict set pins $port $point
        } else {
            lappend risers [list $port {*}$point]
        }
    }
    set risers [lsort -real -index 1 $risers]
    lassign [lindex $risers 0] - outermost middle
    set bynet [dict create]
    foreach riser $risers {
        lassign $riser port x
        dict lappend bynet [dict get $nets $port] [list $port $x]
    }
    set hop [expr {-$channel_margin / 2.0}]
    set lines {}
    set kinds [dict create]
    set index 0
    set count [dict size $bynet]
    dict for {net members} $bynet {
        set y [expr {$middle + ($index - ($count - 1) / 2.0) * $stub_pitch}]
        incr index
        set port [lindex $members 0 0]
        set xs [lmap member $members {lindex $member 1}]
        set inside [expr {[dict get $counts $net] == 1}]
        if {!$inside && [llength $xs] == 1 && abs([lindex $xs 0] - $outermost) < 1e-6} {
            dict set pins $port [list $outermost $y]
            dict set kinds $port metal3
        } else {
            lappend lines [list $y $xs [expr {$inside ? {} : $hop}]]
            if {!$inside} {
                dict set pins $port [list $hop $y]
                dict set kinds $port hop
            }
        }
    }
    dict set outline pins $pins
    dict set outline kinds $kinds
    dict set outline lines $lines
    return $outline
}

# Metal4 lines of a placed diffpair, from its lower-left corner (x, y)
proc bias::pair_lines {outline x y} {
    variable wire
    foreach line [dict get $outline lines] {
        lassign $line ly xs hop
        set ends $xs
        if {$hop ne ""} {
            lappend ends $hop
        }
        foreach riser $xs {
            elaprim::via via3 [expr {$x + $riser}] [expr {$y + $ly}]
        }
        elaprim::wire metal4 $wire [expr {$x + [tcl::mathfunc::min {*}$ends]}] [expr {$y + $ly}] \
            [expr {$x + [tcl::mathfunc::max {*}$ends]}] [expr {$y + $ly}]
    }
}

# stub starts of a placed cell
proc bias::stubs_of {outline side orientation x y} {
    set width [dict get $outline width]
    set height [dict get $outline height]
    set result {}
    dict for {port point} [dict get $outline pins] {
        lassign $point px py
        set ring 0
        # ring corner nearest the channel
        if {[dict exists $outline rings $port]} {
            lassign [dict get $outline rings $port] - x0 y0 - - bar
            set px [expr {$x0 - $bar / 2.0}]
            set py [expr {$y0 - $bar / 2.0}]
            set ring 1
        }
        if {[dict exists $outline kinds $port]} {
            set ring [dict get {metal3 3 hop 2} [dict get $outline kinds $port]]
        }
        set px [expr {$side eq "left" ? $x + $width - $px : $x + $px}]
        if {$orientation eq "inverted"} {
            set py [expr {$height - $py}]
        }
        lappend result [list $port $px [expr {$y + $py}] $ring]
    }
    return $result
}

proc bias::net_stubs {stubs nets} {
    return [lmap stub $stubs {lset stub 0 [dict get $nets [lindex $stub 0]]}]
}

# placement

# ports against the floorplan nets
proc bias::check_connections {instance outline nets} {
    variable ring_nets
    set ports [dict get $outline ports]
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "$instance: port $port of its cell has no net"
        }
    }
    dict for {port net} $nets {
        if {$port ni $ports} {
            error "$instance: its cell has no port $port"
        }
    }
    dict for {label ring} [dict get $outline rings] {
        set kind [lindex $ring 0]
        set wanted [dict get $ring_nets $kind]
        if {[dict get $nets $label] ne $wanted} {
            error "$instance: its $kind ring $label must be tied to $wanted,\
                not [dict get $nets $label]"
        }
    }
}

# both columns, right cells raised clear
proc bias::ntap {outline} {
    dict for {label ring} [dict get $outline rings] {
        if {[lindex $ring 0] eq "ntap"} {
            return 1
        }
    }
    return 0
}

proc bias::place {outlines} {
    variable columns
    variable cell_gap
    variable ntap_gap
    variable stub_pitch
    variable nudge
    set placed {}
    set left_stubs {}
    foreach side {left right} {
        set y 0.0
        set previous ""
        foreach entry [dict get $columns $side] {
            lassign $entry instance name orientation nets
            set outline [dict get $outlines $instance]
            if {$previous ne "" && [ntap $previous] && [ntap $outline]} {
                set y [expr {$y - $cell_gap + $ntap_gap}]
            }
            set previous $outline
            for {set tries 0} {1} {incr tries} {
                set stubs [net_stubs [stubs_of $outline $side $orientation 0.0 $y] $nets]
                set clash 0
                if {$side eq "right"} {
                    foreach stub $stubs {
                        foreach other $left_stubs {
                            if {[lindex $stub 0] ne [lindex $other 0]
                                    && abs([lindex $stub 2] - [lindex $other 2]) < $stub_pitch - 1e-6} {
                                set clash 1
                            }
                        }
                    }
                }
                if {!$clash} {
                    break
                }
                if {$tries > 1000} {
                    error "$instance: no height clear of the left column's pins"
                }
                set y [expr {$y + $nudge}]
            }
            if {$side eq "left"} {
                lappend left_stubs {*}$stubs
            }
            lappend placed [list $instance $name $side $orientation $nets $y]
            set y [expr {$y + [dict get $outline height] + $cell_gap}]
        }
    }
    return $placed
}

# routing

# stubs of different nets apart
proc bias::check_stubs {stubs} {
    variable wire
    variable stub_pitch
    set count [llength $stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] net x0 y0 target0
        set low0 [expr {min($x0, $target0) - $wire}]
        set high0 [expr {max($x0, $target0) + $wire}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] other x1 y1 target1
            if {$net eq $other || abs($y1 - $y0) >= $stub_pitch - 1e-6} {
                continue
            }
            if {max($x1, $target1) + $wire > $low0 && min($x1, $target1) - $wire < $high0} {
                error "stubs of $net at ([format %.3f $x0], [format %.3f $y0]) and\
                    $other at ([format %.3f $x1], [format %.3f $y1]) would touch"
            }
        }
    }
}

proc bias::route {placed outlines} {
    variable ports
    variable rails
    variable probes
    variable channel_margin
    variable rail_width
    variable rail_clearance
    variable track_pitch
    variable track_clearance
    variable wire

    # stubs, x from the channel edge
    set stubs {}
    set top 0.0
    set bottom 0.0
    foreach place $placed {
        lassign $place instance name side orientation nets y
        set outline [dict get $outlines $instance]
        set x [expr {$side eq "left" ? -[dict get $outline width] : 0.0}]
        foreach stub [net_stubs [stubs_of $outline $side $orientation $x $y] $nets] {
            lappend stubs [list {*}$stub $side]
        }
        set top [expr {max($top, $y + [dict get $outline height])}]
    }
    set nets [lsort -unique [lmap stub $stubs {lindex $stub 0}]]
    foreach {port direction} $ports {
        if {$port ni $nets} {
            error "port $port reaches no sub-cell"
        }
    }
    foreach probe $probes {
        if {$probe ni $nets} {
            error "probed net $probe reaches no sub-cell"
        }
    }

    # signal tracks, ports up to the top
    set signals [lmap net $nets {expr {[dict exists $rails $net] ? [continue] : $net}}]
    set spans {}
    foreach net $signals {
        set heights [lmap stub $stubs {expr {[lindex $stub 0] eq $net ? [lindex $stub 2] : [continue]}}]
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        if {[dict exists $ports $net]} {
            set high $top
        }
        lappend spans [list $low $high]
    }
    set tracks [elaprim::assign_tracks $spans $track_clearance]
    set count [expr {[llength $tracks] ? [tcl::mathfunc::max {*}$tracks] + 1 : 0}]

    # rails and tracks across the channel
    set left_rail [expr {$channel_margin + $rail_width / 2.0}]
    set first [expr {$channel_margin + $rail_width + $rail_clearance}]
    set right_rail [expr {$first + ($count - 1) * $track_pitch + $rail_clearance + $rail_width / 2.0}]
    set width [expr {$right_rail + $rail_width / 2.0 + $channel_margin}]
    set target [dict create]
    dict for {net side} $rails {
        dict set target $net [expr {$side eq "left" ? $left_rail : $right_rail}]
    }
    foreach net $signals track $tracks {
        dict set target $net [expr {$first + $track * $track_pitch}]
    }

    # cells on both sides
    foreach place $placed {
        lassign $place instance name side orientation nets y
        set outline [dict get $outlines $instance]
        set x [expr {$side eq "left" ? -[dict get $outline width] : $width}]
        box {*}[elaprim::coords $x $y $x $y]
        getcell $name [dict get {left,upright h left,inverted 180 right,upright 0 right,inverted v} \
                           $side,$orientation]
        identify $instance
        if {[dict exists $outline lines]} {
            pair_lines $outline $x $y
        }
    }

    # stubs in place
    set routed {}
    foreach stub $stubs {
        lassign $stub net x y ring side
        if {$side eq "right"} {
            set x [expr {$x + $width}]
        }
        lappend routed [list $net $x $y [dict get $target $net] $ring]
    }
    check_stubs $routed

    # stubs, tracks and rails
    foreach stub $routed {
        lassign $stub net x y to ring
        # 1 a ring corner, 2 a diffpair net's Metal4 line, 3 a diffpair's
        # Metal3 riser, 0 a Metal2 pin
        switch -- $ring {
            1 {elaprim::stack 1 3 $x $y}
            2 {elaprim::via via3 $x $y}
            3 {}
            default {elaprim::via via2 $x $y}
        }
        elaprim::wire metal3 $wire $x $y $to $y
        elaprim::via via3 $to $y
    }
    foreach net $signals span $spans {
        elaprim::wire metal4 $wire [dict get $target $net] [lindex $span 0] \
            [dict get $target $net] [lindex $span 1]
    }
    # a wire runs half its width past its ends, so the rails stop short by that
    set half [expr {$rail_width / 2.0}]
    dict for {net side} $rails {
        elaprim::wire metal4 $rail_width [dict get $target $net] [expr {$bottom + $half}] \
            [dict get $target $net] [expr {$top - $half}]
    }

    # ports in subcircuit order
    foreach {port direction} $ports {
        set x [dict get $target $port]
        set half [expr {[dict exists $rails $port] ? $rail_width / 2.0 : $wire / 2.0}]
        elaprim::pin $port metal4 [expr {$x - $half}] [expr {$top - 2 * $half}] \
            [expr {$x + $half}] $top $direction
    }

    # probed inner nets
    foreach probe $probes {
        set x [dict get $target $probe]
        set span [lindex $spans [lsearch -exact $signals $probe]]
        set y [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
        box {*}[elaprim::coords [expr {$x - $wire / 2.0}] $y [expr {$x + $wire / 2.0}] $y]
        label $probe c metal4
    }
    return [list $width $top]
}

# views

# Both views go through a scratch folder and into build/ only when the GDS
# has passed its checks.
proc bias::write {} {
    variable cell
    variable script_folder
    set build [elaprim::configure -build]
    set python [elaprim::configure -python]
    set scratch [file join $build tmp $cell]
    file delete -force $scratch
    file mkdir $scratch
    load $cell
    select top cell
    set here [pwd]
    cd $scratch
    try {
        save $cell
        gds write $cell.gds
        cd $here
        # Magic writes each sub-cell's folder into its use line. The folder is
        # dropped, as the sub-cells lie beside the layout in build/mag.
        set path [file join $scratch $cell.mag]
        set channel [open $path]
        set text [read $channel]
        close $channel
        regsub -all -line {^(use \S+ +\S+) +\S+$} $text {\1} text
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        # EXTBlock, then sub-cells against their own GDS
        set gds [file join $scratch $cell.gds]
        exec $python [file join $elaprim::library gdsfix.py] $gds
        exec $python [file join $script_folder compare_cells.py] $gds [file join $build gds]
        # views into build
        foreach {folder suffix} {gds gds mag mag} {
            file mkdir [file join $build $folder]
            file rename -force [file join $scratch $cell.$suffix] \
                [file join $build $folder $cell.$suffix]
        }
    } finally {
        cd $here
        file delete -force $scratch
    }
}

proc bias::main {} {
    variable cell
    variable columns
    set build [elaprim::configure -build]
    # old views first
    foreach {folder suffix} {mag mag gds gds} {
        file delete [file join $build $folder $cell.$suffix]
    }
    addpath [file join $build mag]
    elaprim::begin $cell

    # sub-cells and their nets
    set outlines [dict create]
    foreach side {left right} {
        foreach entry [dict get $columns $side] {
            lassign $entry instance name orientation nets
            if {$orientation ni {upright inverted}} {
                error "$instance: orientation '$orientation' is not upright or inverted"
            }
            set outline [outline $name]
            check_connections $instance $outline $nets
            dict set outlines $instance $outline
        }
    }
    # nets of the diffpair cells, from the number of cells on each net
    set counts [dict create]
    foreach side {left right} {
        foreach entry [dict get $columns $side] {
            foreach net [lsort -unique [dict values [lindex $entry 3]]] {
                dict incr counts $net
            }
        }
    }
    foreach side {left right} {
        foreach entry [dict get $columns $side] {
            lassign $entry instance name orientation nets
            set outline [dict get $outlines $instance]
            if {[dict get $outline generator] eq "diffpair"} {
                dict set outlines $instance \
                    [pair_outline $instance $side $orientation $outline $nets $counts]
            }
        }
    }
    # floorplan, routing, views
    set placed [place $outlines]
    lassign [route $placed $outlines] channel top
    select top cell
    lassign [box values] x0 y0 x1 y1
    write
    puts [format "bias: wrote %s, %.2f x %.2f um, %.0f um2, channel %.2f um" \
              $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}] $channel]
}

# Magic does not set its exit status from a failed script, so every error
# is caught here and turned into exit 1.
set status 1
if {[catch {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    lappend auto_path [file join $root lib]
    package require elaprim
    elaprim::configure -build [expr {[info exists env(ELAPRIM_BUILD)] ? $env(ELAPRIM_BUILD)
                                     : [file join $root build]}]
    set build [elaprim::configure -build]
    bias::main
    set status 0
} message]} {
    puts stderr "bias: $message"
    if {[info exists build]} {
        foreach {folder suffix} {mag mag gds gds} {
            catch {file delete [file join $build $folder bias_gen.$suffix]}
        }
    }
}
exit $status
