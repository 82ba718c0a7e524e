bias_gen start-up from supply ramps of 1 us and 100 us

* one copy of the block on each ramp
xfast fast_vdd 0 fast_itail fast_iclk fast_ireg fast_vbn fast_cref bias_gen
xslow slow_vdd 0 slow_itail slow_iclk slow_ireg slow_vbn slow_cref bias_gen
vfast fast_vdd 0 pwl(0 0 1u {vdd})
vslow slow_vdd 0 pwl(0 0 100u {vdd})

* loads, itail at 0.8 V, iclk at 0.5 V and ireg at vdd - 0.6 V, vbn and cref open
* itail follows the supply while the supply is under 0.8 V, so that the
* load never forward-biases the output's drain into its well
bfast_tail fast_itail 0 v = min(0.8, v(fast_vdd))
vfast_clock fast_iclk 0 0.5
bfast_regulator fast_ireg 0 v = max(v(fast_vdd) - 0.6, 0)
bslow_tail slow_itail 0 v = min(0.8, v(slow_vdd))
vslow_clock slow_iclk 0 0.5
bslow_regulator slow_ireg 0 v = max(v(slow_vdd) - 0.6, 0)

.control
set num_threads=1
* 70 us after the slow ramp's end, at most 0.2 us a step
tran 0.1u 171u 0 0.2u

* output currents in A, vbn, cref and the supplies in V
let tail_fast = i(bfast_tail)
let clock_fast = -i(vfast_clock)
let regulator_fast = i(bfast_regulator)
let vbn_fast = v(fast_vbn)
let cref_fast = v(fast_cref)
let vdd_fast = v(fast_vdd)
let tail_slow = i(bslow_tail)
let clock_slow = -i(vslow_clock)
let regulator_slow = i(bslow_regulator)
let vbn_slow = v(slow_vbn)
let cref_slow = v(slow_cref)
let vdd_slow = v(slow_vdd)

* read by spec/ramp.py
set wr_singlescale
set wr_vecnames
wrdata ramp.dat tail_fast clock_fast regulator_fast vbn_fast cref_fast tail_slow clock_slow regulator_slow vbn_slow cref_slow vdd_fast vdd_slow
.endc
.end
