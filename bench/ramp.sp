bias_gen start-up from supply ramps of 1 us and 100 us

* one copy of the block on each ramp
xfast fast_vdd 0 fast_itail1 fast_itail2 fast_iclk fast_iboost1 fast_iboost2 fast_ireg fast_vbn bias_gen
xslow slow_vdd 0 slow_itail1 slow_itail2 slow_iclk slow_iboost1 slow_iboost2 slow_ireg slow_vbn bias_gen
vfast fast_vdd 0 pwl(0 0 1u {vdd})
vslow slow_vdd 0 pwl(0 0 100u {vdd})

* loads, sinks at 0.5 V and sources at vdd - 0.6 V, vbn open
vfast_tail1 fast_itail1 0 0.5
vfast_tail2 fast_itail2 0 0.5
vfast_clock fast_iclk 0 0.5
bfast_boost1 fast_iboost1 0 v = max(v(fast_vdd) - 0.6, 0)
bfast_boost2 fast_iboost2 0 v = max(v(fast_vdd) - 0.6, 0)
bfast_regulator fast_ireg 0 v = max(v(fast_vdd) - 0.6, 0)
vslow_tail1 slow_itail1 0 0.5
vslow_tail2 slow_itail2 0 0.5
vslow_clock slow_iclk 0 0.5
bslow_boost1 slow_iboost1 0 v = max(v(slow_vdd) - 0.6, 0)
bslow_boost2 slow_iboost2 0 v = max(v(slow_vdd) - 0.6, 0)
bslow_regulator slow_ireg 0 v = max(v(slow_vdd) - 0.6, 0)

.control
set num_threads=1
* 70 us after the slow ramp's end, at most 0.2 us a step
tran 0.1u 171u 0 0.2u

* output currents in A, vbn and the supplies in V
let tail1_fast = -i(vfast_tail1)
let tail2_fast = -i(vfast_tail2)
let clock_fast = -i(vfast_clock)
let boost1_fast = i(bfast_boost1)
let boost2_fast = i(bfast_boost2)
let regulator_fast = i(bfast_regulator)
let vbn_fast = v(fast_vbn)
let vdd_fast = v(fast_vdd)
let tail1_slow = -i(vslow_tail1)
let tail2_slow = -i(vslow_tail2)
let clock_slow = -i(vslow_clock)
let boost1_slow = i(bslow_boost1)
let boost2_slow = i(bslow_boost2)
let regulator_slow = i(bslow_regulator)
let vbn_slow = v(slow_vbn)
let vdd_slow = v(slow_vdd)

* read by spec/ramp.py
set wr_singlescale
set wr_vecnames
wrdata ramp.dat tail1_fast tail2_fast clock_fast boost1_fast boost2_fast regulator_fast vbn_fast tail1_slow tail2_slow clock_slow boost1_slow boost2_slow regulator_slow vbn_slow vdd_fast vdd_slow
.endc
.end
