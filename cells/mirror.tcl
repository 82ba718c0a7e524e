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

# ring-less mirrors too tall for one tap strip, which take a second above;
# the pmos rows are each longer than 20 um
elaprim::define mirror cc_p8_latchup {
    type pmos
    w 10.0
    l 2.0
    fingers 8
    ratio {1}
    dummies 1
}
elaprim::define mirror cc_n2_latchup {
    type nmos
    w 10.0
    l 10.0
    fingers 2
    ratio {1}
    dummies 1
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

# wien_amp tail sinks from itail: in itail, out1 sa, out2 sb, s vss, b vss
elaprim::define mirror wien_tail {
    type nmos
    w 0.75
    l 1.5
    fingers 2
    ratio {8 8}
    dummies 1
    style centroid
    ring ptap
}

# wien_amp booster loads, one per booster: in p1, out1 g1a, out2 g1b, s vdd,
# b vdd for the lower one, and p2, g2a, g2b for the upper
elaprim::define mirror wien_boost_load_low {
    type pmos
    w 1.0
    l 2.0
    fingers 2
    ratio {1 1}
    dummies 1
    style centroid
    ring ntap
}
elaprim::define mirror wien_boost_load_high {
    type pmos
    w 2.0
    l 2.0
    fingers 2
    ratio {1 1}
    dummies 1
    style centroid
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

# bias block, sizes from blocks/bias/sizing.py; the comment of each set
# names the bias_gen net on each port

# sink mirror: in nmos_gate, out1 iclk, out2 start, s vss, b vss
elaprim::define mirror bias_sink {
    type nmos
    w 10.0
    l 2.0
    fingers 2
    ratio {2 1}
    dummies 1
    style centroid
    ring ptap
}

# multiplier: in nmos_gate, out1 multiplier_drain, s resistor, b vss
elaprim::define mirror bias_core {
    type nmos
    w 10.0
    l 2.0
    fingers 4
    ratio {4}
    dummies 1
    style centroid
    ring ptap
}

# cascode of the multiplier: in vbn, out1 pmos_gate, s multiplier_drain, b vss
elaprim::define mirror bias_cascode {
    type nmos
    w 10.0
    l 2.0
    fingers 1
    ratio {16}
    dummies 1
    style interdigitated
    ring ptap
}

# source mirror: in pmos_gate, out1 nmos_gate, out2 itail, out3 ireg,
# out4 cref, s vdd, b vdd
elaprim::define mirror bias_source {
    type pmos
    w 8.0
    l 4.0
    fingers 2
    ratio {1 3 3 1}
    dummies 1
    style centroid
    ring ntap
}

# replica of the input device, split into four fingers so both branches
# centre: in vbn, out1 vbn, s replica_source, b vss
elaprim::define mirror bias_replica {
    type nmos
    w 0.33
    l 0.5
    fingers 2
    ratio {1}
    dummies 1
    style interdigitated
    ring ptap
}

# start-up injector: in start, out1 pmos_gate, s vss, b vss
elaprim::define mirror bias_start {
    type nmos
    w 1.0
    l 1.0
    fingers 1
    ratio {4}
    dummies 1
    style interdigitated
    ring ptap
}

# start-up capacitor in four fingers: in, out1 and s all on start, b vdd
elaprim::define mirror bias_kick {
    type pmos
    w 5.0
    l 10.0
    fingers 2
    ratio {1}
    dummies 0
    style interdigitated
    ring ntap
}

# start-up drop diode in three fingers, the top of the DC start-up path:
# in drop, out1 drop, s vdd, b vdd
elaprim::define mirror bias_drop {
    type pmos
    w 0.3
    l 10.0
    fingers 1
    ratio {2}
    dummies 1
    style interdigitated
    ring ntap
}

# wien_amp booster tails, a second diode on itail: in itail, out1 t1,
# out2 t2, s vss, b vss
elaprim::define mirror wien_boost_tail {
    type nmos
    w 0.75
    l 1.5
    fingers 1
    ratio {2 2}
    dummies 1
    style interdigitated
    ring ptap
}
