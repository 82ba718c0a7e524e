line: frequency of the running oscillator at three supplies
* The short form of osc, as in tempco, at 3.0, 3.3 and 3.6 V. Each supply
* is set with alterparam and reset, which reload the circuit.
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
foreach level 3.0 3.3 3.6
  alterparam supply = $level
  reset
  tran 1n 15.8u 12u 2n uic
  let clk = v(clk)
  let outp = v(outp)
  let outn = v(outn)
  let vdd = v(vdd)
  wrdata line_{$level}.dat clk outp outn vdd
  destroy all
end
.endc
.end
