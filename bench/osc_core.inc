* oscillator with the buffer's clock load
xosc vdd 0 outp outn clk wien_osc
cclock clk 0 50f
vdd vdd 0 pwl(0 0 1u {supply})

* preset through switches that open at the release
vpreset preset 0 pwl(0 0 1u {preset})
vrelease release 0 pwl(0 1 {release} 1 {release + 1n} 0)
shold_bridge xosc.bridge preset release 0 hold
shold_integrator xosc.integrator preset release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e13

* a 20 ns kick into one gate node starts the oscillation
ikick 0 xosc.na pulse(0 2u {release + 10n} 1n 1n 20n 1)
