bias_gen outputs at the operating point

xdut supply 0 itail iclk ireg vbn cref bias_gen
vsupply supply 0 {vdd}

* loads, itail at 0.8 V, iclk at 0.5 V and ireg at the supply - 0.6 V
vtail itail 0 0.8
vclock iclk 0 0.5
bregulator ireg 0 v = v(supply) - 0.6

* the oscillator's input device at its tail current, source 0.38 V up
iinput 0 input_gate 15u
xinput input_gate input_gate input_source 0 sg13_hv_nmos w=20u l=0.5u ng=4
vinput input_source 0 0.38

.control
set num_threads=1
op
let tail_ua = 1e6 * i(vtail)
let clock_ua = -1e6 * i(vclock)
let regulator_ua = 1e6 * i(bregulator)
let vbn_v = v(vbn)
let cref_v = v(cref)
* the input device's source level with its gate on vbn
let source_v = v(vbn) - v(input_gate) + 0.38
* own current, the supply less the two source outputs
let own_ua = -1e6 * i(vsupply) - tail_ua - regulator_ua
print tail_ua clock_ua regulator_ua vbn_v cref_v source_v own_ua
.endc
.end
