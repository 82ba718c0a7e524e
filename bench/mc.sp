mc: frequency of the running oscillator, one mismatch sample
* The short form of osc, as in tempco, with a record that starts 6 us after
* the kick, where the frequency lies within about 100 ppm of its settled
* value in every sample alike. The largest step is 4 ns: it lowers the
* frequency by about 0.13% against 2 ns, also alike, which leaves
* sigma/mean as it is.
.param supply = {vdd}
.param preset = 1.225
.param release = 3u
.include $ROOT/bench/osc_core.inc


* KLU runs this transient about a fifth faster than the default solver with
* the same figures within 0.01% (oscillator design page, section Run time)
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 12.8u 9u 4n uic
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata mc.dat clk outp outn vdd
.endc
.end
