# ratio strings for the bench
elaprim::define resarray pair {
    units {{rppd 4} {rppd 2}}
}

# temperature study: 2, 2.5, 3 and 4 squares at w 0.5 um, with 0, 2, 4 and
# 8 rsil units per string, each rsil unit sized so that 8 make 5% of a string
elaprim::define resarray tc_2sq {
    units {{rppd 16} {rppd 16 rsil 2} {rppd 16 rsil 4} {rppd 16 rsil 8}}
    unit_rppd {0.5 1.0}
    unit_rsil {0.5 3.7}
    rows 2
}
elaprim::define resarray tc_2p5sq {
    units {{rppd 16} {rppd 16 rsil 2} {rppd 16 rsil 4} {rppd 16 rsil 8}}
    unit_rppd {0.5 1.25}
    unit_rsil {0.5 4.69}
    rows 2
}
elaprim::define resarray tc_3sq {
    units {{rppd 16} {rppd 16 rsil 2} {rppd 16 rsil 4} {rppd 16 rsil 8}}
    unit_rppd {0.5 1.5}
    unit_rsil {0.5 5.68}
    rows 2
}
elaprim::define resarray tc_4sq {
    units {{rppd 16} {rppd 16 rsil 2} {rppd 16 rsil 4} {rppd 16 rsil 8}}
    unit_rppd {0.5 2.0}
    unit_rsil {0.5 7.64}
    rows 2
}

# oscillator arms: four 40 kOhm arms of 42 three-square units and two rsil
# units each, and the degeneration Rs of 8 units
elaprim::define resarray osc {
    units {{rppd 42 rsil 2} {rppd 42 rsil 2} {rppd 42 rsil 2} {rppd 42 rsil 2} {rppd 8}}
    unit_rppd {0.5 1.5}
    unit_rsil {0.5 10.0}
    rows 2
    ring ptap
}

# oscillator network of wien_res, the successor of osc: four arms of 42
# rppd units, Rs of 26 units and two bridge segments of 8 units, in two
# rows. make study found the lowest tempco of the oscillator with no rsil
# in the arms, and the units grew from 1.5 to 1.515 um to keep each arm at
# the 38.2 kOhm of 42 units and 2 rsil units; unit_rsil sizes the study's
# rsil units. Each n end runs along the row to the port column (40 to
# 100 fF extracted), so wien_res puts vdd, vbn, sb and the bridge nodes on
# the n ends: p1 xa, n1 vdd, p2 na, n2 vbn, p3 xb, n3 vdd, p4 nb, n4 vbn,
# p5 sa, n5 sb, p6 sa, n6 ba, p7 sb, n7 bb, sub vss
elaprim::define resarray wien {
    units {{rppd 42} {rppd 42} {rppd 42} {rppd 42} {rppd 26} {rppd 8} {rppd 8}}
    unit_rppd {0.5 1.515}
    unit_rsil {0.5 10.0}
    rows 2
    ring ptap
}

# ratio 3:2 at the minimum unit, no dummies
elaprim::define resarray ratio_min {
    units {{rppd 6} {rppd 4}}
    unit_rppd {0.5 0.5}
    dummies 0
}

# wide long units, one string, ring
elaprim::define resarray wide {
    units {{rppd 4}}
    unit_rppd {2.0 10.0}
    dummies 2
    ring ptap
}

# rsil only
elaprim::define resarray rsil_only {
    units {{rsil 6} {rsil 6}}
    unit_rsil {1.0 5.0}
}

# odd count in the middle, given order
elaprim::define resarray ordered {
    units {{rppd 3} {rppd 2}}
    order {1 2 1 2 1}
}

# bias block, sizes from blocks/bias/sizing.py: core resistor p1 to n1,
# replica resistor p2 to n2 and cref resistor p3 to n3
elaprim::define resarray bias {
    units {{rsil 56} {rppd 18} {rppd 10}}
    unit_rsil {0.5 50.0}
    unit_rppd {0.5 50.0}
    dummies 1
    rows 1
    ring ptap
}

# amplitude regulator: replica string (1) and the proportional zero (2), long
# units so that some hundred kOhm stay small
elaprim::define resarray reg {
    units {{rppd 24} {rppd 18}}
    unit_rppd {0.5 20.0}
    rows 2
    ring ptap
}
