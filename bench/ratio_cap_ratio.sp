ratio of the two groups of caparray_ratio at 6 MHz
* each copy drives one group's p port and reads the current out of its n port,
* so that only the capacitance between the two plates counts
x1 p1 n1 0 0 0 caparray_ratio
v1 p1 0 dc 0 ac 1
vn1 n1 0 dc 0
x2 0 0 p2 n2 0 caparray_ratio
v2 p2 0 dc 0 ac 1
vn2 n2 0 dc 0
.control
ac lin 1 6meg 6meg
let c1 = abs(imag(i(vn1))) / (2 * pi * 6e6)
let c2 = abs(imag(i(vn2))) / (2 * pi * 6e6)
* unit of 5 by 5 um, area and perimeter terms of the kit's cap_cmim at tt
let unit = 1.5e-15 * 5 * 5 + 2 * 40e-18 * (5 + 5)
let asked = (6 * unit) / (3 * unit)
let ratio_err_pct = 100 * ((c1 / c2) / asked - 1)
print ratio_err_pct
.endc
.end
