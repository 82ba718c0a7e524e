output currents of the centroid mirror sets, drains held at the in node

* An e source holds each output at its in node's voltage, and a 0 V
* source in series reads the output current. The reference current
* sources and both of these are bench equipment, not part of a cell.

* supply of the pmos sets
vdd vdd 0 {vdd}

* cc_n2_minimum, 1 uA reference, outputs at ratio 1
xcc_n2_minimum in_cc_n2_minimum out1_cc_n2_minimum 0 0 mirror_cc_n2_minimum
iref_cc_n2_minimum 0 in_cc_n2_minimum 1u
e1_cc_n2_minimum hold1_cc_n2_minimum 0 in_cc_n2_minimum 0 1
v1_cc_n2_minimum hold1_cc_n2_minimum out1_cc_n2_minimum 0

* cc_p2_minimum, 1 uA reference, outputs at ratio 1
xcc_p2_minimum in_cc_p2_minimum out1_cc_p2_minimum vdd vdd mirror_cc_p2_minimum
iref_cc_p2_minimum in_cc_p2_minimum 0 1u
e1_cc_p2_minimum hold1_cc_p2_minimum 0 in_cc_p2_minimum 0 1
v1_cc_p2_minimum out1_cc_p2_minimum hold1_cc_p2_minimum 0

* cc_n4, 4 uA reference, outputs at ratios 1 and 2
xcc_n4 in_cc_n4 out1_cc_n4 out2_cc_n4 0 0 mirror_cc_n4
iref_cc_n4 0 in_cc_n4 4u
e1_cc_n4 hold1_cc_n4 0 in_cc_n4 0 1
v1_cc_n4 hold1_cc_n4 out1_cc_n4 0
e2_cc_n4 hold2_cc_n4 0 in_cc_n4 0 1
v2_cc_n4 hold2_cc_n4 out2_cc_n4 0

* cc_p4, 4 uA reference, outputs at ratio 2
xcc_p4 in_cc_p4 out1_cc_p4 vdd vdd mirror_cc_p4
iref_cc_p4 in_cc_p4 0 4u
e1_cc_p4 hold1_cc_p4 0 in_cc_p4 0 1
v1_cc_p4 out1_cc_p4 hold1_cc_p4 0

* cc_n8, 4 uA reference, outputs at ratio 1
xcc_n8 in_cc_n8 out1_cc_n8 0 0 mirror_cc_n8
iref_cc_n8 0 in_cc_n8 4u
e1_cc_n8 hold1_cc_n8 0 in_cc_n8 0 1
v1_cc_n8 hold1_cc_n8 out1_cc_n8 0

* cc_n2_large, 2 uA reference, outputs at ratio 2
xcc_n2_large in_cc_n2_large out1_cc_n2_large 0 0 mirror_cc_n2_large
iref_cc_n2_large 0 in_cc_n2_large 2u
e1_cc_n2_large hold1_cc_n2_large 0 in_cc_n2_large 0 1
v1_cc_n2_large hold1_cc_n2_large out1_cc_n2_large 0

* cc_p2_large, 2 uA reference, outputs at ratio 1
xcc_p2_large in_cc_p2_large out1_cc_p2_large vdd vdd mirror_cc_p2_large
iref_cc_p2_large in_cc_p2_large 0 2u
e1_cc_p2_large hold1_cc_p2_large 0 in_cc_p2_large 0 1
v1_cc_p2_large out1_cc_p2_large hold1_cc_p2_large 0

* cc_p8_latchup, 8 uA reference, outputs at ratio 1
xcc_p8_latchup in_cc_p8_latchup out1_cc_p8_latchup vdd vdd mirror_cc_p8_latchup
iref_cc_p8_latchup in_cc_p8_latchup 0 8u
e1_cc_p8_latchup hold1_cc_p8_latchup 0 in_cc_p8_latchup 0 1
v1_cc_p8_latchup out1_cc_p8_latchup hold1_cc_p8_latchup 0

* cc_n2_latchup, 2 uA reference, outputs at ratio 1
xcc_n2_latchup in_cc_n2_latchup out1_cc_n2_latchup 0 0 mirror_cc_n2_latchup
iref_cc_n2_latchup 0 in_cc_n2_latchup 2u
e1_cc_n2_latchup hold1_cc_n2_latchup 0 in_cc_n2_latchup 0 1
v1_cc_n2_latchup hold1_cc_n2_latchup out1_cc_n2_latchup 0

* cc_tail, 5 uA reference, outputs at ratios 3 and 3
xcc_tail in_cc_tail out1_cc_tail out2_cc_tail 0 0 mirror_cc_tail
iref_cc_tail 0 in_cc_tail 5u
e1_cc_tail hold1_cc_tail 0 in_cc_tail 0 1
v1_cc_tail hold1_cc_tail out1_cc_tail 0
e2_cc_tail hold2_cc_tail 0 in_cc_tail 0 1
v2_cc_tail hold2_cc_tail out2_cc_tail 0

* cc_bias, 2 uA reference, outputs at ratios 1, 2, 3 and 4
xcc_bias in_cc_bias out1_cc_bias out2_cc_bias out3_cc_bias out4_cc_bias vdd vdd mirror_cc_bias
iref_cc_bias in_cc_bias 0 2u
e1_cc_bias hold1_cc_bias 0 in_cc_bias 0 1
v1_cc_bias out1_cc_bias hold1_cc_bias 0
e2_cc_bias hold2_cc_bias 0 in_cc_bias 0 1
v2_cc_bias out2_cc_bias hold2_cc_bias 0
e3_cc_bias hold3_cc_bias 0 in_cc_bias 0 1
v3_cc_bias out3_cc_bias hold3_cc_bias 0
e4_cc_bias hold4_cc_bias 0 in_cc_bias 0 1
v4_cc_bias out4_cc_bias hold4_cc_bias 0

* wien_tail, 2 uA reference, outputs at ratios 8 and 8
xwien_tail in_wien_tail out1_wien_tail out2_wien_tail 0 0 mirror_wien_tail
iref_wien_tail 0 in_wien_tail 2u
e1_wien_tail hold1_wien_tail 0 in_wien_tail 0 1
v1_wien_tail hold1_wien_tail out1_wien_tail 0
e2_wien_tail hold2_wien_tail 0 in_wien_tail 0 1
v2_wien_tail hold2_wien_tail out2_wien_tail 0

* wien_boost_load_low, 1 uA reference, outputs at ratios 1 and 1
xwien_boost_load_low in_wien_boost_load_low out1_wien_boost_load_low out2_wien_boost_load_low vdd vdd mirror_wien_boost_load_low
iref_wien_boost_load_low in_wien_boost_load_low 0 1u
e1_wien_boost_load_low hold1_wien_boost_load_low 0 in_wien_boost_load_low 0 1
v1_wien_boost_load_low out1_wien_boost_load_low hold1_wien_boost_load_low 0
e2_wien_boost_load_low hold2_wien_boost_load_low 0 in_wien_boost_load_low 0 1
v2_wien_boost_load_low out2_wien_boost_load_low hold2_wien_boost_load_low 0

* wien_boost_load_high, 1 uA reference, outputs at ratios 1 and 1
xwien_boost_load_high in_wien_boost_load_high out1_wien_boost_load_high out2_wien_boost_load_high vdd vdd mirror_wien_boost_load_high
iref_wien_boost_load_high in_wien_boost_load_high 0 1u
e1_wien_boost_load_high hold1_wien_boost_load_high 0 in_wien_boost_load_high 0 1
v1_wien_boost_load_high out1_wien_boost_load_high hold1_wien_boost_load_high 0
e2_wien_boost_load_high hold2_wien_boost_load_high 0 in_wien_boost_load_high 0 1
v2_wien_boost_load_high out2_wien_boost_load_high hold2_wien_boost_load_high 0

.control
op
* Each output's error in % from its ratio times the reference. A set
* prints one value per output under one name, and each is judged. The
* cc_tail set also prints each output under its own name for its sigma rows,
* since a sigma over samples needs one value a run.
let err_pct_cc_n2_minimum = 100 * (i(v1_cc_n2_minimum) / (1 * 1u) - 1)
print err_pct_cc_n2_minimum
let err_pct_cc_p2_minimum = 100 * (i(v1_cc_p2_minimum) / (1 * 1u) - 1)
print err_pct_cc_p2_minimum
let err_pct_cc_n4 = 100 * (i(v1_cc_n4) / (1 * 4u) - 1)
print err_pct_cc_n4
let err_pct_cc_n4 = 100 * (i(v2_cc_n4) / (2 * 4u) - 1)
print err_pct_cc_n4
let err_pct_cc_p4 = 100 * (i(v1_cc_p4) / (2 * 4u) - 1)
print err_pct_cc_p4
let err_pct_cc_n8 = 100 * (i(v1_cc_n8) / (1 * 4u) - 1)
print err_pct_cc_n8
let err_pct_cc_n2_large = 100 * (i(v1_cc_n2_large) / (2 * 2u) - 1)
print err_pct_cc_n2_large
let err_pct_cc_p2_large = 100 * (i(v1_cc_p2_large) / (1 * 2u) - 1)
print err_pct_cc_p2_large
let err_pct_cc_p8_latchup = 100 * (i(v1_cc_p8_latchup) / (1 * 8u) - 1)
print err_pct_cc_p8_latchup
let err_pct_cc_n2_latchup = 100 * (i(v1_cc_n2_latchup) / (1 * 2u) - 1)
print err_pct_cc_n2_latchup
let err_pct_cc_tail = 100 * (i(v1_cc_tail) / (3 * 5u) - 1)
print err_pct_cc_tail
let err_pct_cc_tail_out1 = err_pct_cc_tail
print err_pct_cc_tail_out1
let err_pct_cc_tail = 100 * (i(v2_cc_tail) / (3 * 5u) - 1)
print err_pct_cc_tail
let err_pct_cc_tail_out2 = err_pct_cc_tail
print err_pct_cc_tail_out2
let err_pct_cc_bias = 100 * (i(v1_cc_bias) / (1 * 2u) - 1)
print err_pct_cc_bias
let err_pct_cc_bias = 100 * (i(v2_cc_bias) / (2 * 2u) - 1)
print err_pct_cc_bias
let err_pct_cc_bias = 100 * (i(v3_cc_bias) / (3 * 2u) - 1)
print err_pct_cc_bias
let err_pct_cc_bias = 100 * (i(v4_cc_bias) / (4 * 2u) - 1)
print err_pct_cc_bias
let err_pct_wien_tail = 100 * (i(v1_wien_tail) / (8 * 2u) - 1)
print err_pct_wien_tail
let err_pct_wien_tail = 100 * (i(v2_wien_tail) / (8 * 2u) - 1)
print err_pct_wien_tail
let err_pct_wien_boost_load_low = 100 * (i(v1_wien_boost_load_low) / (1 * 1u) - 1)
print err_pct_wien_boost_load_low
let err_pct_wien_boost_load_low = 100 * (i(v2_wien_boost_load_low) / (1 * 1u) - 1)
print err_pct_wien_boost_load_low
let err_pct_wien_boost_load_high = 100 * (i(v1_wien_boost_load_high) / (1 * 1u) - 1)
print err_pct_wien_boost_load_high
let err_pct_wien_boost_load_high = 100 * (i(v2_wien_boost_load_high) / (1 * 1u) - 1)
print err_pct_wien_boost_load_high
.endc
.end
