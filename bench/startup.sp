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


* KLU runs this transient about a fifth faster than the default solver with
* the same figures within 0.01% (oscillator design page, section Run time)
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A largest step of 3 ns gave t90_us within 0.003 us of 2.5 ns and the same
* started at all ten points of the row; at 4 ns the run at ff -40 C stopped
* on a time step too small.
* The record ends 40 us after the start of the ramp: the slowest settling
* time on the schematic, 15.5 us at ss and 125 C, the 20 us window of
* spec/startup.py and a margin of 4.5 us.
tran 3n 40u 0 3n uic
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
let bridge = v(xosc.bridge)
let integrator = v(xosc.integrator)
wrdata startup.dat clk outp outn vdd bridge integrator
.endc
.end
