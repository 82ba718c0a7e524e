# oscillator input pair: 20/0.5 um per device, separate sources for the
# degeneration between them
elaprim::define diffpair osc {
    type nmos
    w 5.0
    l 0.5
    fingers 4
    dummies 1
    tail none
    ring ptap
}

# wien_amp cascodes: the lower pair drains ca/cb, gates g1a/g1b, sources
# da/db; the upper pair drains xa/xb, gates g2a/g2b, sources ca/cb
elaprim::define diffpair wien_cascode_low {
    type nmos
    w 3.0
    l 0.5
    fingers 2
    dummies 1
    tail none
    ring ptap
}
elaprim::define diffpair wien_cascode_high {
    type nmos
    w 4.0
    l 0.5
    fingers 2
    dummies 1
    tail none
    ring ptap
}

# wien_amp booster pair, placed twice: the lower senses da/db and drives
# g1a/g1b from tail t1, the upper senses ca/cb and drives g2a/g2b from t2
elaprim::define diffpair wien_boost_pair {
    type nmos
    w 2.0
    l 1.0
    fingers 2
    dummies 1
    tail shared
    ring ptap
}

# bias_gen start-up pull-up, A and B in series with both gates on cref:
# sa drop, da pull_mid, ga cref, sb pull_mid, db start, gb cref, b vdd
elaprim::define diffpair bias_pull {
    type pmos
    w 0.35
    l 10.0
    fingers 2
    dummies 1
    tail none
    ring ntap
}

# minimum devices, no dummies, no ring
elaprim::define diffpair min_n {
    type nmos
    w 0.35
    l 0.45
    fingers 2
    dummies 0
}
elaprim::define diffpair min_p {
    type pmos
    w 0.35
    l 0.4
    fingers 2
    dummies 0
    tail none
}

# wide long fingers, eight per device, two dummies at each end
elaprim::define diffpair large_n {
    type nmos
    w 10.0
    l 2.0
    fingers 8
    dummies 2
    ring ptap
}
elaprim::define diffpair large_p {
    type pmos
    w 10.0
    l 2.0
    fingers 6
    dummies 2
    ring ntap
}

# long channel pmos with separate sources, ring
elaprim::define diffpair long_p {
    type pmos
    w 2.0
    l 5.0
    fingers 4
    dummies 1
    tail none
    ring ntap
}

# six fingers, dummies tied to the tail, tap bar
elaprim::define diffpair six_n {
    type nmos
    w 2.0
    l 1.0
    fingers 6
    dummies 1
}

# eight narrow fingers, ring, no dummies
elaprim::define diffpair eight_p {
    type pmos
    w 1.0
    l 0.5
    fingers 8
    dummies 0
    ring ntap
}

# separate sources with dummies on the bulk and no ring
elaprim::define diffpair split_n {
    type nmos
    w 1.0
    l 1.0
    fingers 2
    dummies 2
    tail none
}

# Ring-less pairs too tall for one tap bar, which take a second above. The
# pmos set was drawn at random within the documented range and failed LU.a
# with one bar.
elaprim::define diffpair latchup_pmos {
    type pmos
    w 7.63
    l 2.04
    fingers 4
    dummies 0
    tail none
    ring none
}
elaprim::define diffpair latchup_nmos {
    type nmos
    w 7.63
    l 2.04
    fingers 4
    dummies 1
    tail none
    ring none
}
