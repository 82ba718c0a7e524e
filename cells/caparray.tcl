# Oscillator arms, as wien_cap places them: arms 1 and 3 are the series arms
# and arms 2 and 4 the parallel arms, every bottom plate on port n (the gate
# node for a series arm, vss for a parallel arm). A 6.6 um unit is 66.40 fF,
# so a series arm is 663.96 fF. A parallel arm is eight units and two trim
# units of 43.95 fF, 619.07 fF in all. Its drop of 44.9 fF is the budget's
# cn + 2 cx + 3 phi C at cx + cn/2 = 18 fF and a lag of 0.25 degrees; the
# extracted oscillator's frequency at tt sets the final trim size.
elaprim::define caparray osc {
    unit {6.6 6.6}
    groups {10 8 10 8}
    trim {{} {{4.68 4.68 2}} {} {{4.68 4.68 2}}}
    bottom {n n n n}
    rows 5
    dummies 1
    ring ptap
}

# ratio 2 with an odd group in the centre, for the ratio bench
elaprim::define caparray ratio {
    unit {5 5}
    groups {6 3}
}

# minimum unit, one group, bare
elaprim::define caparray min {
    unit {2 2}
    groups {2}
    dummies 0
}

# largest unit, a single one, with a ring
elaprim::define caparray large {
    unit {30 30}
    groups {1}
    dummies 0
    ring ptap
}

# three groups, odd count in the centre, dummies and ring
elaprim::define caparray three {
    unit {4 4}
    groups {4 2 1}
    ring ptap
}

# four groups with bottom plates on both sides
elaprim::define caparray sides {
    unit {3 3}
    groups {2 4 2 4}
    bottom {p n p n}
    dummies 0
}

# rectangular unit, two trim sizes on one group
elaprim::define caparray trim {
    unit {4.5 3.5}
    groups {4 4}
    trim {{{2 2 2}} {{3 2.5 2} {2 2 2}}}
    bottom {n p}
}

# one row of wide units
elaprim::define caparray row {
    unit {12 4}
    groups {3 2}
    dummies 0
    ring ptap
}

# integration capacitor of the amplitude regulator, about 1.9 pF
elaprim::define caparray reg {
    unit {17.5 17.5}
    groups {4}
    dummies 0
    ring ptap
}
