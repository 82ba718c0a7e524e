bias_gen outputs at the operating point

xdut supply 0 itail1 itail2 iclk iboost1 iboost2 ireg vbn bias_gen
vsupply supply 0 {vdd}

* loads, sinks at 0.5 V and sources at the supply - 0.6 V
vtail1 itail1 0 0.5
vtail2 itail2 0 0.5
vclock iclk 0 0.5
bboost1 iboost1 0 v = v(supply) - 0.6
bboost2 iboost2 0 v = v(supply) - 0.6
bregulator ireg 0 v = v(supply) - 0.6

* the oscillator's input device at the tail current, source 0.3 V up
iinput 0 input_gate 15u
xinput input_gate input_gate input_source 0 sg13_hv_nmos w=20u l=0.5u ng=4
vinput input_source 0 0.3

.control
set num_threads=1
op
let tail1_ua = -1e6 * i(vtail1)
let tail2_ua = -1e6 * i(vtail2)
let clock_ua = -1e6 * i(vclock)
let boost1_ua = 1e6 * i(bboost1)
let boost2_ua = 1e6 * i(bboost2)
let regulator_ua = 1e6 * i(bregulator)
let vbn_v = v(vbn)
let headroom_v = v(vbn) - v(input_gate) + 0.3
* own current, the supply less the three source outputs
let own_ua = -1e6 * i(vsupply) - boost1_ua - boost2_ua - regulator_ua
print tail1_ua tail2_ua clock_ua boost1_ua boost2_ua regulator_ua vbn_v headroom_v own_ua
.endc
.end
