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

# A cell with no ring still ties its substrate port to a small ptap, placed
# below the lower-left corner of the drawn box.
proc elaprim::substrate_tie {cell ring x0 y0 x1 y1} {
    variable ring_clearance
    if {$ring eq "ptap"} {
        set c $ring_clearance
        set outer [ring_draw ptap [expr {$x0 - $c}] [expr {$y0 - $c}] \
                       [expr {$x1 + $c}] [expr {$y1 + $c}] 0.6 sub]
        return [list ptap sub [list [expr {$x0 - $c}] [expr {$y0 - $c}] \
                                    [expr {$x1 + $c}] [expr {$y1 + $c}]] 0.6]
    }
    set ty [expr {$y0 - 1.0}]
    rect ptap [expr {$x0 - 0.1}] [expr {$ty - 0.7}] [expr {$x0 + 1.3}] [expr {$ty + 0.1}]
    rect ptapc $x0 [expr {$ty - 0.6}] [expr {$x0 + 1.2}] $ty
    pin sub metal1 $x0 [expr {$ty - 0.6}] [expr {$x0 + 1.2}] $ty
    return none
}
