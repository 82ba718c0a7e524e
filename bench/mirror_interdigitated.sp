output currents of the interdigitated mirror sets, drains held at the in node

* An e source holds each output at its in node's voltage, and a 0 V
* source in series reads the output current. The reference current
* sources and both of these are bench equipment, not part of a cell.

* supply of the pmos sets
vdd vdd 0 {vdd}

* id_n1_minimum, 1 uA reference, outputs at ratio 2
xid_n1_minimum in_id_n1_minimum out1_id_n1_minimum 0 0 mirror_id_n1_minimum
iref_id_n1_minimum 0 in_id_n1_minimum 1u
e1_id_n1_minimum hold1_id_n1_minimum 0 in_id_n1_minimum 0 1
v1_id_n1_minimum hold1_id_n1_minimum out1_id_n1_minimum 0

* id_p1_minimum, 1 uA reference, outputs at ratio 4
xid_p1_minimum in_id_p1_minimum out1_id_p1_minimum vdd vdd mirror_id_p1_minimum
iref_id_p1_minimum in_id_p1_minimum 0 1u
e1_id_p1_minimum hold1_id_p1_minimum 0 in_id_p1_minimum 0 1
v1_id_p1_minimum out1_id_p1_minimum hold1_id_p1_minimum 0

* id_n3, 3 uA reference, outputs at ratio 2
xid_n3 in_id_n3 out1_id_n3 0 0 mirror_id_n3
iref_id_n3 0 in_id_n3 3u
e1_id_n3 hold1_id_n3 0 in_id_n3 0 1
v1_id_n3 hold1_id_n3 out1_id_n3 0

* id_p3, 3 uA reference, outputs at ratios 2 and 4
xid_p3 in_id_p3 out1_id_p3 out2_id_p3 vdd vdd mirror_id_p3
iref_id_p3 in_id_p3 0 3u
e1_id_p3 hold1_id_p3 0 in_id_p3 0 1
v1_id_p3 out1_id_p3 hold1_id_p3 0
e2_id_p3 hold2_id_p3 0 in_id_p3 0 1
v2_id_p3 out2_id_p3 hold2_id_p3 0

* id_n4, 4 uA reference, outputs at ratios 1 and 1
xid_n4 in_id_n4 out1_id_n4 out2_id_n4 0 0 mirror_id_n4
iref_id_n4 0 in_id_n4 4u
e1_id_n4 hold1_id_n4 0 in_id_n4 0 1
v1_id_n4 hold1_id_n4 out1_id_n4 0
e2_id_n4 hold2_id_n4 0 in_id_n4 0 1
v2_id_n4 hold2_id_n4 out2_id_n4 0

* id_n1_large, 1 uA reference, outputs at ratio 2
xid_n1_large in_id_n1_large out1_id_n1_large 0 0 mirror_id_n1_large
iref_id_n1_large 0 in_id_n1_large 1u
e1_id_n1_large hold1_id_n1_large 0 in_id_n1_large 0 1
v1_id_n1_large hold1_id_n1_large out1_id_n1_large 0

* id_p2_large, 2 uA reference, outputs at ratio 2
xid_p2_large in_id_p2_large out1_id_p2_large vdd vdd mirror_id_p2_large
iref_id_p2_large in_id_p2_large 0 2u
e1_id_p2_large hold1_id_p2_large 0 in_id_p2_large 0 1
v1_id_p2_large out1_id_p2_large hold1_id_p2_large 0

* id_tail, 5 uA reference, outputs at ratios 3 and 3
xid_tail in_id_tail out1_id_tail out2_id_tail 0 0 mirror_id_tail
iref_id_tail 0 in_id_tail 5u
e1_id_tail hold1_id_tail 0 in_id_tail 0 1
v1_id_tail hold1_id_tail out1_id_tail 0
e2_id_tail hold2_id_tail 0 in_id_tail 0 1
v2_id_tail hold2_id_tail out2_id_tail 0

* id_bias, 2 uA reference, outputs at ratios 1, 2, 3 and 4
xid_bias in_id_bias out1_id_bias out2_id_bias out3_id_bias out4_id_bias vdd vdd mirror_id_bias
iref_id_bias in_id_bias 0 2u
e1_id_bias hold1_id_bias 0 in_id_bias 0 1
v1_id_bias out1_id_bias hold1_id_bias 0
e2_id_bias hold2_id_bias 0 in_id_bias 0 1
v2_id_bias out2_id_bias hold2_id_bias 0
e3_id_bias hold3_id_bias 0 in_id_bias 0 1
v3_id_bias out3_id_bias hold3_id_bias 0
e4_id_bias hold4_id_bias 0 in_id_bias 0 1
v4_id_bias out4_id_bias hold4_id_bias 0

* wien_boost_tail, 1 uA reference, outputs at ratios 2 and 2
xwien_boost_tail in_wien_boost_tail out1_wien_boost_tail out2_wien_boost_tail 0 0 mirror_wien_boost_tail
iref_wien_boost_tail 0 in_wien_boost_tail 1u
e1_wien_boost_tail hold1_wien_boost_tail 0 in_wien_boost_tail 0 1
v1_wien_boost_tail hold1_wien_boost_tail out1_wien_boost_tail 0
e2_wien_boost_tail hold2_wien_boost_tail 0 in_wien_boost_tail 0 1
v2_wien_boost_tail hold2_wien_boost_tail out2_wien_boost_tail 0

.control
op
* Each output's error in % from its ratio times the reference. A set
* prints one value per output under one name, and each is judged. The
* id_tail set also prints each output under its own name for its sigma rows,
* since a sigma over samples needs one value a run.
let err_pct_id_n1_minimum = 100 * (i(v1_id_n1_minimum) / (2 * 1u) - 1)
print err_pct_id_n1_minimum
let err_pct_id_p1_minimum = 100 * (i(v1_id_p1_minimum) / (4 * 1u) - 1)
print err_pct_id_p1_minimum
let err_pct_id_n3 = 100 * (i(v1_id_n3) / (2 * 3u) - 1)
print err_pct_id_n3
let err_pct_id_p3 = 100 * (i(v1_id_p3) / (2 * 3u) - 1)
print err_pct_id_p3
let err_pct_id_p3 = 100 * (i(v2_id_p3) / (4 * 3u) - 1)
print err_pct_id_p3
let err_pct_id_n4 = 100 * (i(v1_id_n4) / (1 * 4u) - 1)
print err_pct_id_n4
let err_pct_id_n4 = 100 * (i(v2_id_n4) / (1 * 4u) - 1)
print err_pct_id_n4
let err_pct_id_n1_large = 100 * (i(v1_id_n1_large) / (2 * 1u) - 1)
print err_pct_id_n1_large
let err_pct_id_p2_large = 100 * (i(v1_id_p2_large) / (2 * 2u) - 1)
print err_pct_id_p2_large
let err_pct_id_tail = 100 * (i(v1_id_tail) / (3 * 5u) - 1)
print err_pct_id_tail
let err_pct_id_tail_out1 = err_pct_id_tail
print err_pct_id_tail_out1
let err_pct_id_tail = 100 * (i(v2_id_tail) / (3 * 5u) - 1)
print err_pct_id_tail
let err_pct_id_tail_out2 = err_pct_id_tail
print err_pct_id_tail_out2
let err_pct_id_bias = 100 * (i(v1_id_bias) / (1 * 2u) - 1)
print err_pct_id_bias
let err_pct_id_bias = 100 * (i(v2_id_bias) / (2 * 2u) - 1)
print err_pct_id_bias
let err_pct_id_bias = 100 * (i(v3_id_bias) / (3 * 2u) - 1)
print err_pct_id_bias
let err_pct_id_bias = 100 * (i(v4_id_bias) / (4 * 2u) - 1)
print err_pct_id_bias
let err_pct_wien_boost_tail = 100 * (i(v1_wien_boost_tail) / (2 * 1u) - 1)
print err_pct_wien_boost_tail
let err_pct_wien_boost_tail = 100 * (i(v2_wien_boost_tail) / (2 * 1u) - 1)
print err_pct_wien_boost_tail
.endc
.end
