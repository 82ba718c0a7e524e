String ratios of four resarray sets, each string driven from 1 V
xpair p1 0 p2 0 0 resarray_pair
xmin m1 0 m2 0 0 resarray_ratio_min
xosc a1 0 a2 0 a3 0 a4 0 rs 0 0 resarray_osc
xwien w1 0 w2 0 w3 0 w4 0 ws 0 wb1 0 wb2 0 0 resarray_wien
vp1 p1 0 1
vp2 p2 0 1
vm1 m1 0 1
vm2 m2 0 1
va1 a1 0 1
va2 a2 0 1
va3 a3 0 1
va4 a4 0 1
vrs rs 0 1
vw1 w1 0 1
vw2 w2 0 1
vw3 w3 0 1
vw4 w4 0 1
vws ws 0 1
vwb1 wb1 0 1
vwb2 wb2 0 1
.control
op
* string currents give conductance ratios; asked: 4:2, 6:4, equal arms and
* equal bridge segments
let pair_err_pct = 100 * (i(vp2) / i(vp1) / 2 - 1)
let min_err_pct = 100 * (i(vm2) / i(vm1) / 1.5 - 1)
let osc_arm2_err_pct = 100 * (i(va1) / i(va2) - 1)
let osc_arm3_err_pct = 100 * (i(va1) / i(va3) - 1)
let osc_arm4_err_pct = 100 * (i(va1) / i(va4) - 1)
let wien_arm2_err_pct = 100 * (i(vw1) / i(vw2) - 1)
let wien_arm3_err_pct = 100 * (i(vw1) / i(vw3) - 1)
let wien_arm4_err_pct = 100 * (i(vw1) / i(vw4) - 1)
let wien_bridge_err_pct = 100 * (i(vwb1) / i(vwb2) - 1)
print pair_err_pct min_err_pct osc_arm2_err_pct osc_arm3_err_pct osc_arm4_err_pct
print wien_arm2_err_pct wien_arm3_err_pct wien_arm4_err_pct wien_bridge_err_pct
.endc
.end
