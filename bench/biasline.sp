bias_gen output currents over supplies of 3.0 to 3.6 V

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

* the corner's own supply gives the reference of each current
op
let tail1 = -i(vtail1)
let tail2 = -i(vtail2)
let clock = -i(vclock)
let boost1 = i(bboost1)
let boost2 = i(bboost2)
let regulator = i(bregulator)
set reference_plot = $curplot

dc vsupply 3.0 3.6 0.3
let tail1 = -i(vtail1)
let tail2 = -i(vtail2)
let clock = -i(vclock)
let boost1 = i(bboost1)
let boost2 = i(bboost2)
let regulator = i(bregulator)
let tail1_reference = tail1 * 0 + {$reference_plot}.tail1
let tail2_reference = tail2 * 0 + {$reference_plot}.tail2
let clock_reference = clock * 0 + {$reference_plot}.clock
let boost1_reference = boost1 * 0 + {$reference_plot}.boost1
let boost2_reference = boost2 * 0 + {$reference_plot}.boost2
let regulator_reference = regulator * 0 + {$reference_plot}.regulator

* read by spec/biasline.py
set wr_singlescale
set wr_vecnames
wrdata biasline.dat tail1 tail2 clock boost1 boost2 regulator tail1_reference tail2_reference clock_reference boost1_reference boost2_reference regulator_reference
.endc
.end
