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

* a replica of the start-up path's drop diode, mirror_bias_drop's three
* fingers, with its gate and drain held at the probed node drop: its current
* is the current of the whole start-up path, which reaches vdd only there.
* It has its own supply, so that own_ua stays the block's.
edrop drop_copy 0 xdut.drop 0 1
vdropsupply drop_top 0 {vdd}
xdropcopy1 drop_copy drop_copy drop_top drop_top sg13_hv_pmos w=0.3u l=10u ng=1
xdropcopy2 drop_copy drop_copy drop_top drop_top sg13_hv_pmos w=0.3u l=10u ng=1
xdropcopy3 drop_copy drop_copy drop_top drop_top sg13_hv_pmos w=0.3u l=10u ng=1

* The operating point starts from zero: the deck sets no .nodeset and no
* shunt, so it must find the running core by itself.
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
* itail over its 3 uA design value, which the row op_from_zero holds
let tail_frac = tail_ua / 3
* static current of the start-up path, in nA
let startup_na = -1e9 * i(vdropsupply)
print tail_ua clock_ua regulator_ua vbn_v cref_v source_v own_ua tail_frac startup_na
.endc
.end
