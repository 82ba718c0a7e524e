namespace eval elaprim {
    # clearance from the wrapped box to the ring's inner edge, um
    variable ring_clearance 1.0
    # tap diffusion and metal1 beyond the contact area (Cnt.c, M1.c1), n-well
    # beyond the diffusion
    variable ring_diffusion 0.1
    variable ring_metal 0.05
    variable ring_well 0.24
}

# Draws a closed ring of tap diffusion, contact and metal1 around the inner
# box, as four overlapping bars on each layer, and labels it. Returns the
# outer box of the contact area. An ntap ring sits in an n-well loop that
# encloses its diffusion by 0.24 um.
#
# Magic fills the contact area with cuts up to its edge, so metal1 is drawn
# 0.05 um beyond it, or a cut at a corner of the ring misses its endcap
# (M1.c1).
proc elaprim::ring_draw {kind x0 y0 x1 y1 width label} {
    variable ring_diffusion
    variable ring_metal
    variable ring_well
    set bars [ring_bars $x0 $y0 $x1 $y1 $width]
    if {$kind eq "ntap"} {
        foreach bar $bars {
            rect nwell {*}[grown $bar [expr {$ring_diffusion + $ring_well}]]
        }
    }
    foreach bar $bars {
        rect $kind {*}[grown $bar $ring_diffusion]
    }
    foreach bar $bars {
        rect ${kind}c {*}$bar
    }
    foreach bar $bars {
        rect metal1 {*}[grown $bar $ring_metal]
    }
    pin $label metal1 {*}[lindex $bars 0]
    return [list [expr {$x0 - $width}] [expr {$y0 - $width}] \
                 [expr {$x1 + $width}] [expr {$y1 + $width}]]
}

# bottom, top, left and right bars; the side bars run over the corners
proc elaprim::ring_bars {x0 y0 x1 y1 width} {
    set a0 [expr {$x0 - $width}]
    set b0 [expr {$y0 - $width}]
    set a1 [expr {$x1 + $width}]
    set b1 [expr {$y1 + $width}]
    return [list [list $a0 $b0 $a1 $y0] [list $a0 $y1 $a1 $b1] \
                 [list $a0 $b0 $x0 $b1] [list $x1 $b0 $a1 $b1]]
}

proc elaprim::grown {box margin} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
                 [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

# Cuts a gap of the given height across the right side of a drawn ring,
# through diffusion, contact and metal1, for the fault patches. The n-well
# loop of an ntap ring stays whole, so the ring remains one net.
proc elaprim::ring_cut {kind x0 y0 x1 y1 width gap} {
    variable ring_diffusion
    variable grid
    set bottom [expr {round(($y0 + $y1 - $gap) / 2.0 / $grid) * $grid}]
    box {*}[coords [expr {$x1 - $ring_diffusion}] $bottom \
                [expr {$x1 + $width + $ring_diffusion}] [expr {$bottom + $gap}]]
    erase $kind,${kind}c,metal1
}

# Ties the substrate port: a ptap ring around the drawn box, or else a small
# ptap below its lower-left corner. Returns a dict of the rings drawn (as the
# property elaprim_rings holds them) and a point on the tie's metal1 that
# wiring may reach.
proc elaprim::substrate_tie {cell ring x0 y0 x1 y1} {
    variable ring_clearance
    set width 0.6
    if {$ring eq "ptap"} {
        set c $ring_clearance
        set inner [list [expr {$x0 - $c}] [expr {$y0 - $c}] [expr {$x1 + $c}] [expr {$y1 + $c}]]
        ring_draw ptap {*}$inner $width sub
        lassign $inner i0 j0
        return [dict create rings [list [list ptap sub {*}$inner $width]] \
                    point [list $x0 [expr {$j0 - $width / 2.0}]]]
    }
    set ty [expr {$y0 - 1.0}]
    rect ptap [expr {$x0 - 0.1}] [expr {$ty - 0.7}] [expr {$x0 + 1.3}] [expr {$ty + 0.1}]
    rect ptapc $x0 [expr {$ty - 0.6}] [expr {$x0 + 1.2}] $ty
    pin sub metal1 $x0 [expr {$ty - 0.6}] [expr {$x0 + 1.2}] $ty
    return [dict create rings {} point [list [expr {$x0 + 0.6}] [expr {$ty - 0.3}]]]
}

# generator

proc elaprim::guardring_spec {} {
    return {
        {kind ptap choice {ptap ntap}}
        {inner {0 0 10 10} list}
        {width 0.8 length 0.16 5.0}
        {gap none list}
    }
}

# Inner box: four lengths on the grid, each side 2.5 to 1000 um. The hole of
# an ntap ring's well loop is an nBuLay notch, 1.5 um at least (NBL.b).
proc elaprim::guardring_inner {params} {
    set inner [dict get $params inner]
    if {[catch {llength $inner} count] || $count != 4} {
        fail guardring inner "'$inner' is not a box {x0 y0 x1 y1}"
    }
    foreach name {x0 y0 x1 y1} value $inner {
        check_length guardring "inner $name" $value -10000 10000
    }
    lassign $inner x0 y0 x1 y1
    foreach {name low high} [list width $x0 $x1 height $y0 $y1] {
        set size [expr {$high - $low}]
        if {$size < 2.5 - 1e-9 || $size > 1000.0 + 1e-9} {
            set size [string trimright [string trimright [format %.3f $size] 0] .]
            fail guardring inner "$name $size um is outside 2.5 to 1000 um"
        }
    }
    return $inner
}

# gap: none, or a height on the grid from 5 nm up to the inner box's height
proc elaprim::guardring_gap {params} {
    set gap [dict get $params gap]
    if {$gap eq "none"} {
        return none
    }
    lassign [dict get $params inner] x0 y0 x1 y1
    check_length guardring gap $gap 0.005 [expr {$y1 - $y0}]
    return $gap
}

proc elaprim::guardring {cell params} {
    set params [params guardring [guardring_spec] $params]
    lassign [guardring_inner $params] x0 y0 x1 y1
    set gap [guardring_gap $params]
    set kind [dict get $params kind]
    set width [dict get $params width]
    # Magic writes nBuLay over any n-well that holds an ntap, so the well
    # loop must keep to the nBuLay width (NBL.a).
    if {$kind eq "ntap" && $width < 0.32 - 1e-9} {
        fail guardring width "$width um is under 0.32 um, the least for an ntap ring"
    }
    set label [dict get {ptap sub ntap well} $kind]

    begin $cell
    ring_draw $kind $x0 $y0 $x1 $y1 $width $label
    if {$gap ne "none"} {
        ring_cut $kind $x0 $y0 $x1 $y1 $width $gap
    }

    # views: one port and no device
    set spice [spice_text $cell [list $label] {}]
    set symbol [symbol_text $cell [list [list $label inout]]]
    return [finish $cell $spice $symbol [dict create \
        elaprim_generator guardring elaprim_dict $params \
        elaprim_rings [list [list $kind $label $x0 $y0 $x1 $y1 $width]]]]
}

# latch-up ties

namespace eval elaprim {
    # LU.a and LU.b, um
    variable latchup_reach 20.0
    # tap strips of a ring-less MOS array, um
    variable strip_height 0.6
    variable strip_diffusion 0.1
}

# The kit's rule names: every part of an n+ diffusion outside an n-well
# within reach of a substrate tie (LU.b), and every part of a p+ diffusion
# in an n-well within reach of a well tie (LU.a).
proc elaprim::latchup_rule {type} {
    return [dict get {nmos LU.b pmos LU.a} $type]
}

# Farthest distance in y from any part of the spans to its nearest tie, for
# ties that run across the whole width of the spans. Spans and ties are
# {bottom top} pairs in um. The distance to the nearest tie along a span
# peaks at the span's ends or half way between two ties.
proc elaprim::tie_reach {ties spans} {
    if {[llength $ties] == 0} {
        error "elaprim: tie_reach needs at least one tie"
    }
    set sorted [lsort -real -index 0 $ties]
    set worst 0.0
    foreach span $spans {
        lassign $span low high
        set points [list $low $high]
        foreach below [lrange $sorted 0 end-1] above [lrange $sorted 1 end] {
            set middle [expr {([lindex $below 1] + [lindex $above 0]) / 2.0}]
            if {$middle > $low && $middle < $high} {
                lappend points $middle
            }
        }
        foreach y $points {
            set distances {}
            foreach tie $ties {
                lassign $tie bottom top
                lappend distances [expr {double($y < $bottom ? $bottom - $y : max(0, $y - $top))}]
            }
            set worst [expr {max($worst, [tcl::mathfunc::min {*}$distances])}]
        }
    }
    return $worst
}

# Ties the bulk of a ring-less MOS array, whose box and diffusion spans in
# y are given, with tap strips across its full width: one the gap below the
# box, and one the gap above wherever the lower strip alone leaves a
# diffusion out of latch-up reach. A metal1 strap right of the box joins
# the two.
# Returns the strips' contact areas, the lower first.
proc elaprim::bulk_strips {generator type x0 y0 x1 y1 gap spans} {
    variable latchup_reach
    variable strip_height
    variable strip_diffusion
    set tap [dict get {nmos ptap pmos ntap} $type]
    set lower [list $x0 [expr {$y0 - $gap - $strip_height}] $x1 [expr {$y0 - $gap}]]
    set upper [list $x0 [expr {$y1 + $gap}] $x1 [expr {$y1 + $gap + $strip_height}]]
    set strips [list $lower]
    if {[tie_reach [strip_ties $strips] $spans] > $latchup_reach + 1e-9} {
        lappend strips $upper
    }
    set reach [tie_reach [strip_ties $strips] $spans]
    if {$reach > $latchup_reach + 1e-9} {
        fail $generator ring "none leaves a diffusion [format %.2f $reach] um from\
            the nearest tap strip, past the $latchup_reach um of [latchup_rule $type]; use a $tap ring"
    }
    foreach strip $strips {
        rect $tap {*}[grown $strip $strip_diffusion]
        rect ${tap}c {*}$strip
        rect metal1 {*}$strip
    }
    # The strap keeps its own width clear of the box, whose edge may be a
    # finger's source strip.
    if {[llength $strips] > 1} {
        set strap [expr {$x1 + $strip_height}]
        foreach strip $strips {
            lassign $strip - bottom - top
            rect metal1 $x1 $bottom [expr {$strap + $strip_height}] $top
        }
        rect metal1 $strap [lindex $lower 1] [expr {$strap + $strip_height}] [lindex $upper 3]
    }
    return $strips
}

# tap diffusion of each strip, in y
proc elaprim::strip_ties {strips} {
    variable strip_diffusion
    return [lmap strip $strips {
        list [expr {[lindex $strip 1] - $strip_diffusion}] [expr {[lindex $strip 3] + $strip_diffusion}]
    }]
}
