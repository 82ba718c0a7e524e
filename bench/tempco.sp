tempco: frequency of the running oscillator at five temperatures
* The short form of osc. At tt the bias has settled 2 us after the ramp, so
* the preset is released at 3 us. The frequency follows the amplitude as it
* settles, and from 9 us after the kick it lies within about 30 ppm of its
* settled value.
* The temperature is set for each run with option temp, which the kit's
* models follow as they do .temp.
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
foreach temperature -20 0 27 50 85
  option temp=$temperature
  tran 1n 15.8u 12u 2n uic
  let clk = v(clk)
  let outp = v(outp)
  let outn = v(outn)
  let vdd = v(vdd)
  wrdata tempco_{$temperature}.dat clk outp outn vdd
  destroy all
end
.endc
.end
