output currents of the bias block's mirror sets, drains held at the in node
* written by bench/mirror_bias.py; an e source holds each output at its in
* node's voltage and a 0 V source reads the output current, as in
* bench/mirror_centroid.sp. Each output's error prints under the set's name
* for the ratio rows, and again under its own name for the sigma rows, since
* a sigma over samples needs one value a run.

vdd vdd 0 {vdd}

* bias_sink, 0.75u reference
xbias_sink in_bias_sink out1_bias_sink out2_bias_sink 0 0 mirror_bias_sink
iref_bias_sink 0 in_bias_sink 0.75u
e1_bias_sink hold1_bias_sink 0 in_bias_sink 0 1
v1_bias_sink hold1_bias_sink out1_bias_sink 0
e2_bias_sink hold2_bias_sink 0 in_bias_sink 0 1
v2_bias_sink hold2_bias_sink out2_bias_sink 0

* bias_core, 1u reference
xbias_core in_bias_core out1_bias_core 0 0 mirror_bias_core
iref_bias_core 0 in_bias_core 1u
e1_bias_core hold1_bias_core 0 in_bias_core 0 1
v1_bias_core hold1_bias_core out1_bias_core 0

* bias_cascode, 0.5u reference
xbias_cascode in_bias_cascode out1_bias_cascode 0 0 mirror_bias_cascode
iref_bias_cascode 0 in_bias_cascode 0.5u
e1_bias_cascode hold1_bias_cascode 0 in_bias_cascode 0 1
v1_bias_cascode hold1_bias_cascode out1_bias_cascode 0

* bias_source, 1u reference
xbias_source in_bias_source out1_bias_source out2_bias_source out3_bias_source out4_bias_source vdd vdd mirror_bias_source
iref_bias_source in_bias_source 0 1u
e1_bias_source hold1_bias_source 0 in_bias_source 0 1
v1_bias_source out1_bias_source hold1_bias_source 0
e2_bias_source hold2_bias_source 0 in_bias_source 0 1
v2_bias_source out2_bias_source hold2_bias_source 0
e3_bias_source hold3_bias_source 0 in_bias_source 0 1
v3_bias_source out3_bias_source hold3_bias_source 0
e4_bias_source hold4_bias_source 0 in_bias_source 0 1
v4_bias_source out4_bias_source hold4_bias_source 0

* bias_replica, 1u reference
xbias_replica in_bias_replica out1_bias_replica 0 0 mirror_bias_replica
iref_bias_replica 0 in_bias_replica 1u
e1_bias_replica hold1_bias_replica 0 in_bias_replica 0 1
v1_bias_replica hold1_bias_replica out1_bias_replica 0

* bias_start, 1u reference
xbias_start in_bias_start out1_bias_start 0 0 mirror_bias_start
iref_bias_start 0 in_bias_start 1u
e1_bias_start hold1_bias_start 0 in_bias_start 0 1
v1_bias_start hold1_bias_start out1_bias_start 0

* bias_kick, 1u reference
xbias_kick in_bias_kick out1_bias_kick vdd vdd mirror_bias_kick
iref_bias_kick in_bias_kick 0 1u
e1_bias_kick hold1_bias_kick 0 in_bias_kick 0 1
v1_bias_kick out1_bias_kick hold1_bias_kick 0

* bias_drop, 0.1u reference
xbias_drop in_bias_drop out1_bias_drop vdd vdd mirror_bias_drop
iref_bias_drop in_bias_drop 0 0.1u
e1_bias_drop hold1_bias_drop 0 in_bias_drop 0 1
v1_bias_drop out1_bias_drop hold1_bias_drop 0

.control
op
let err_pct_bias_sink = 100 * (i(v1_bias_sink) / (2 * 0.75u) - 1)
print err_pct_bias_sink
let err_pct_bias_sink_out1 = err_pct_bias_sink
print err_pct_bias_sink_out1
let err_pct_bias_sink = 100 * (i(v2_bias_sink) / (1 * 0.75u) - 1)
print err_pct_bias_sink
let err_pct_bias_sink_out2 = err_pct_bias_sink
print err_pct_bias_sink_out2
let err_pct_bias_core = 100 * (i(v1_bias_core) / (4 * 1u) - 1)
print err_pct_bias_core
let err_pct_bias_core_out1 = err_pct_bias_core
print err_pct_bias_core_out1
let err_pct_bias_cascode = 100 * (i(v1_bias_cascode) / (16 * 0.5u) - 1)
print err_pct_bias_cascode
let err_pct_bias_cascode_out1 = err_pct_bias_cascode
print err_pct_bias_cascode_out1
let err_pct_bias_source = 100 * (i(v1_bias_source) / (1 * 1u) - 1)
print err_pct_bias_source
let err_pct_bias_source_out1 = err_pct_bias_source
print err_pct_bias_source_out1
let err_pct_bias_source = 100 * (i(v2_bias_source) / (3 * 1u) - 1)
print err_pct_bias_source
let err_pct_bias_source_out2 = err_pct_bias_source
print err_pct_bias_source_out2
let err_pct_bias_source = 100 * (i(v3_bias_source) / (3 * 1u) - 1)
print err_pct_bias_source
let err_pct_bias_source_out3 = err_pct_bias_source
print err_pct_bias_source_out3
let err_pct_bias_source = 100 * (i(v4_bias_source) / (1 * 1u) - 1)
print err_pct_bias_source
let err_pct_bias_source_out4 = err_pct_bias_source
print err_pct_bias_source_out4
let err_pct_bias_replica = 100 * (i(v1_bias_replica) / (1 * 1u) - 1)
print err_pct_bias_replica
let err_pct_bias_replica_out1 = err_pct_bias_replica
print err_pct_bias_replica_out1
let err_pct_bias_start = 100 * (i(v1_bias_start) / (4 * 1u) - 1)
print err_pct_bias_start
let err_pct_bias_start_out1 = err_pct_bias_start
print err_pct_bias_start_out1
let err_pct_bias_kick = 100 * (i(v1_bias_kick) / (1 * 1u) - 1)
print err_pct_bias_kick
let err_pct_bias_kick_out1 = err_pct_bias_kick
print err_pct_bias_kick_out1
let err_pct_bias_drop = 100 * (i(v1_bias_drop) / (2 * 0.1u) - 1)
print err_pct_bias_drop
let err_pct_bias_drop_out1 = err_pct_bias_drop
print err_pct_bias_drop_out1
.endc
.end
