ratio of the series and parallel arms of caparray_osc at 6 MHz
* each copy drives one arm's p port and reads the current out of its n port,
* so that only the capacitance between the two plates counts
x1 p1 n1 0 0 0 0 0 0 0 caparray_osc
v1 p1 0 dc 0 ac 1
vn1 n1 0 dc 0
x2 0 0 p2 n2 0 0 0 0 0 caparray_osc
v2 p2 0 dc 0 ac 1
vn2 n2 0 dc 0
x3 0 0 0 0 p3 n3 0 0 0 caparray_osc
v3 p3 0 dc 0 ac 1
vn3 n3 0 dc 0
x4 0 0 0 0 0 0 p4 n4 0 caparray_osc
v4 p4 0 dc 0 ac 1
vn4 n4 0 dc 0
.control
ac lin 1 6meg 6meg
let c1 = abs(imag(i(vn1))) / (2 * pi * 6e6)
let c2 = abs(imag(i(vn2))) / (2 * pi * 6e6)
let c3 = abs(imag(i(vn3))) / (2 * pi * 6e6)
let c4 = abs(imag(i(vn4))) / (2 * pi * 6e6)
* ten units of 6.6 um in a series arm, eight units and two trim units of
* 4.68 um in a parallel arm, area and perimeter terms of the kit's cap_cmim at tt
let unit = 1.5e-15 * 6.6 * 6.6 + 2 * 40e-18 * (6.6 + 6.6)
let trim = 1.5e-15 * 4.68 * 4.68 + 2 * 40e-18 * (4.68 + 4.68)
let asked = (10 * unit) / (8 * unit + 2 * trim)
let ratio_err_pct = 100 * ((c1 / c2) / asked - 1)
let arms_err_pct = 100 * ((c3 / c4) / asked - 1)
print ratio_err_pct
print arms_err_pct
.endc
.end
