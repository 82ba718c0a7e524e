namespace eval elaprim {
    # clearance from the wrapped box to the ring's inner edge, um
    variable ring_clearance 1.0
}

# Draws a closed ring of tap diffusion, contact and metal1 around the inner
# box, as four overlapping bars on each layer, and labels it. Returns the
# outer box. An ntap ring sits in an n-well loop that overlaps it by 0.31 um.
proc elaprim::ring_draw {kind x0 y0 x1 y1 width label} {
    set a0 [expr {$x0 - $width}]
    set b0 [expr {$y0 - $width}]
    set a1 [expr {$x1 + $width}]
    set b1 [expr {$y1 + $width}]
    set bars [list [list $a0 $b0 $a1 $y0] [list $a0 $y1 $a1 $b1] \
                   [list $a0 $b0 $x0 $b1] [list $x1 $b0 $a1 $b1]]
    if {$kind eq "ntap"} {
        set e 0.31
        foreach bar $bars {
            lassign $bar p0 q0 p1 q1
            rect nwell [expr {$p0 - $e}] [expr {$q0 - $e}] [expr {$p1 + $e}] [expr {$q1 + $e}]
        }
    }
    # diffusion 0.1 um wider than the contact area, for Cnt.c and Cnt.g2
    foreach bar $bars {
        lassign $bar p0 q0 p1 q1
        rect $kind [expr {$p0 - 0.1}] [expr {$q0 - 0.1}] [expr {$p1 + 0.1}] [expr {$q1 + 0.1}]
    }
    foreach bar $bars {
        rect ${kind}c {*}$bar
    }
    foreach bar $bars {
        rect metal1 {*}$bar
    }
    lassign [lindex $bars 0] p0 q0 p1 q1
    pin $label metal1 $p0 $q0 $p1 $q1
    return [list $a0 $b0 $a1 $b1]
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
