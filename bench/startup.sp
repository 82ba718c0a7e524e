startup: start of the oscillator from a supply ramp, with no preset
xosc vdd 0 outp outn clk wien_osc
cclock clk 0 50f
vdd vdd 0 pwl(0 0 1u {vdd})

* One pulse into a gate node at the end of the ramp carries the kT/C noise
* charge of the 664 fF series arm on that node, sqrt(k T C) = 52 aC at 27 C
* or about 79 uV, as 1 nA for 51 ns with 1 ns edges. It keeps the start from
* resting on the netlist's own small imbalance, from which the schematic
* already starts during the ramp.
ikick 0 xosc.na pulse(0 1n 1u 1n 1n 51n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A maximum step of 2.5 ns keeps t90_us within 0.002 us of a 2 ns run at
* tt 27 C, ss 125 C and ff -40 C. At 3 ns t90_us at ff -40 C moves by one
* cycle, and at 4 ns that run stops on a time step too small.
tran 2.5n 60u 0 2.5n uic
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
let bridge = v(xosc.bridge)
let integrator = v(xosc.integrator)
wrdata startup.dat clk outp outn vdd bridge integrator
.endc
.end
