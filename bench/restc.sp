resistor strings of the resarray_tc cells over temperature

* string k of each cell holds 16 rppd units and 0, 2, 4 or 8 rsil units
x2sq p1_2sq 0 p2_2sq 0 p3_2sq 0 p4_2sq 0 0 resarray_tc_2sq
x2p5sq p1_2p5sq 0 p2_2p5sq 0 p3_2p5sq 0 p4_2p5sq 0 0 resarray_tc_2p5sq
x3sq p1_3sq 0 p2_3sq 0 p3_3sq 0 p4_3sq 0 0 resarray_tc_3sq
x4sq p1_4sq 0 p2_4sq 0 p3_4sq 0 p4_4sq 0 0 resarray_tc_4sq

* 1 V on every string
v1_2sq p1_2sq 0 1
v2_2sq p2_2sq 0 1
v3_2sq p3_2sq 0 1
v4_2sq p4_2sq 0 1
v1_2p5sq p1_2p5sq 0 1
v2_2p5sq p2_2p5sq 0 1
v3_2p5sq p3_2p5sq 0 1
v4_2p5sq p4_2p5sq 0 1
v1_3sq p1_3sq 0 1
v2_3sq p2_3sq 0 1
v3_3sq p3_3sq 0 1
v4_3sq p4_3sq 0 1
v1_4sq p1_4sq 0 1
v2_4sq p2_4sq 0 1
v3_4sq p3_4sq 0 1
v4_4sq p4_4sq 0 1

.control
set num_threads=1
dc temp -40 125 1

* string resistances
let r_2sq_rsil0 = -1 / i(v1_2sq)
let r_2sq_rsil2 = -1 / i(v2_2sq)
let r_2sq_rsil4 = -1 / i(v3_2sq)
let r_2sq_rsil8 = -1 / i(v4_2sq)
let r_2p5sq_rsil0 = -1 / i(v1_2p5sq)
let r_2p5sq_rsil2 = -1 / i(v2_2p5sq)
let r_2p5sq_rsil4 = -1 / i(v3_2p5sq)
let r_2p5sq_rsil8 = -1 / i(v4_2p5sq)
let r_3sq_rsil0 = -1 / i(v1_3sq)
let r_3sq_rsil2 = -1 / i(v2_3sq)
let r_3sq_rsil4 = -1 / i(v3_3sq)
let r_3sq_rsil8 = -1 / i(v4_3sq)
let r_4sq_rsil0 = -1 / i(v1_4sq)
let r_4sq_rsil2 = -1 / i(v2_4sq)
let r_4sq_rsil4 = -1 / i(v3_4sq)
let r_4sq_rsil8 = -1 / i(v4_4sq)

* one temperature column, then one column per string, read by spec/restc.py
set wr_singlescale
set wr_vecnames
wrdata restc.dat r_2sq_rsil0 r_2sq_rsil2 r_2sq_rsil4 r_2sq_rsil8 r_2p5sq_rsil0 r_2p5sq_rsil2 r_2p5sq_rsil4 r_2p5sq_rsil8 r_3sq_rsil0 r_3sq_rsil2 r_3sq_rsil4 r_3sq_rsil8 r_4sq_rsil0 r_4sq_rsil2 r_4sq_rsil4 r_4sq_rsil8
.endc
.end
