# centroid style, two point-symmetric rows

elaprim::define mirror cc_n2_minimum {
    type nmos
    w 0.3
    l 0.45
    fingers 2
    ratio {1}
    dummies 0
}
elaprim::define mirror cc_p2_minimum {
    type pmos
    w 0.3
    l 0.4
    fingers 2
    ratio {1}
    dummies 1
}
elaprim::define mirror cc_n4 {
    type nmos
    w 2.0
    l 2.0
    fingers 4
    ratio {1 2}
    dummies 1
    ring ptap
}
elaprim::define mirror cc_p4 {
    type pmos
    w 4.0
    l 2.0
    fingers 4
    ratio {2}
    dummies 2
    ring ntap
}
elaprim::define mirror cc_n8 {
    type nmos
    w 1.0
    l 5.0
    fingers 8
    ratio {1}
    dummies 1
}
elaprim::define mirror cc_n2_large {
    type nmos
    w 10.0
    l 10.0
    fingers 2
    ratio {2}
    dummies 1
    ring ptap
}
elaprim::define mirror cc_p2_large {
    type pmos
    w 10.0
    l 10.0
    fingers 2
    ratio {1}
    dummies 2
    ring ntap
}

# Bias block mirrors, the two 15 uA tails from a 5 uA reference and the pmos
# outputs at ratios 1 to 4. The bias design sets the final sizes.
elaprim::define mirror cc_tail {
    type nmos
    w 8.0
    l 2.0
    fingers 2
    ratio {3 3}
    dummies 1
    ring ptap
}
elaprim::define mirror cc_bias {
    type pmos
    w 8.0
    l 2.0
    fingers 2
    ratio {1 2 3 4}
    dummies 1
    ring ntap
}

# interdigitated style, one row

elaprim::define mirror id_n1_minimum {
    type nmos
    w 0.3
    l 0.45
    fingers 1
    ratio {2}
    dummies 0
    style interdigitated
}
elaprim::define mirror id_p1_minimum {
    type pmos
    w 0.3
    l 0.4
    fingers 1
    ratio {4}
    dummies 1
    style interdigitated
}
elaprim::define mirror id_n3 {
    type nmos
    w 2.0
    l 2.0
    fingers 3
    ratio {2}
    dummies 1
    style interdigitated
    ring ptap
}
elaprim::define mirror id_p3 {
    type pmos
    w 2.0
    l 4.0
    fingers 3
    ratio {2 4}
    dummies 2
    style interdigitated
    ring ntap
}
elaprim::define mirror id_n4 {
    type nmos
    w 1.0
    l 5.0
    fingers 4
    ratio {1 1}
    dummies 1
    style interdigitated
}
elaprim::define mirror id_n1_large {
    type nmos
    w 10.0
    l 10.0
    fingers 1
    ratio {2}
    dummies 2
    style interdigitated
    ring ptap
}
elaprim::define mirror id_p2_large {
    type pmos
    w 10.0
    l 10.0
    fingers 2
    ratio {2}
    dummies 1
    style interdigitated
    ring ntap
}
elaprim::define mirror id_tail {
    type nmos
    w 8.0
    l 2.0
    fingers 2
    ratio {3 3}
    dummies 1
    style interdigitated
    ring ptap
}
elaprim::define mirror id_bias {
    type pmos
    w 8.0
    l 2.0
    fingers 2
    ratio {1 2 3 4}
    dummies 1
    style interdigitated
    ring ntap
}
