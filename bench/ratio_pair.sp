ratio of the two strings of resarray_pair
xdut p1 0 p2 0 0 resarray_pair
v1 p1 0 1
v2 p2 0 1
.control
op
let ratio_err_pct = 100 * ((i(v2) / i(v1)) / 2 - 1)
print ratio_err_pct
.endc
.end
