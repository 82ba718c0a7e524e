bias_gen output currents over supplies of 3.0 to 3.6 V

xdut supply 0 itail iclk ireg vbn cref bias_gen
vsupply supply 0 {vdd}

* loads, itail at 0.8 V, iclk at 0.5 V and ireg at the supply - 0.6 V
vtail itail 0 0.8
vclock iclk 0 0.5
bregulator ireg 0 v = v(supply) - 0.6

.control
set num_threads=1

* the corner's own supply gives the reference of each current
op
let tail = i(vtail)
let clock = -i(vclock)
let regulator = i(bregulator)
set reference_plot = $curplot

dc vsupply 3.0 3.6 0.3
let tail = i(vtail)
let clock = -i(vclock)
let regulator = i(bregulator)
let tail_reference = tail * 0 + {$reference_plot}.tail
let clock_reference = clock * 0 + {$reference_plot}.clock
let regulator_reference = regulator * 0 + {$reference_plot}.regulator

* read by spec/biasline.py
set wr_singlescale
set wr_vecnames
wrdata biasline.dat tail clock regulator tail_reference clock_reference regulator_reference
.endc
.end
