bias_gen tail currents from -40 to 125 C

xdut supply 0 itail1 itail2 iclk iboost1 iboost2 ireg vbn bias_gen
vsupply supply 0 {vdd}

* loads, sinks at 0.5 V and sources at the supply - 0.6 V
vtail1 itail1 0 0.5
vtail2 itail2 0 0.5
vclock iclk 0 0.5
bboost1 iboost1 0 v = v(supply) - 0.6
bboost2 iboost2 0 v = v(supply) - 0.6
bregulator ireg 0 v = v(supply) - 0.6

.control
set num_threads=1
dc temp -40 125 1

let tail1 = -i(vtail1)
let tail2 = -i(vtail2)

* read by spec/biastemp.py
set wr_singlescale
set wr_vecnames
wrdata biastemp.dat tail1 tail2
.endc
.end
