bias_gen tail current from -40 to 125 C

xdut supply 0 itail iclk ireg vbn cref bias_gen
vsupply supply 0 {vdd}

* loads, itail at 0.8 V, iclk at 0.5 V and ireg at the supply - 0.6 V
vtail itail 0 0.8
vclock iclk 0 0.5
bregulator ireg 0 v = v(supply) - 0.6

.control
set num_threads=1
dc temp -40 125 1

let tail = i(vtail)

* read by spec/biastemp.py
set wr_singlescale
set wr_vecnames
wrdata biastemp.dat tail
.endc
.end
