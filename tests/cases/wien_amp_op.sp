wien_amp at tt and 27 C between stand-ins for bias_gen and the network

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include wien_amp.spice
.temp 27

* strings of rppd units of 0.5/1.5 um, named by their count
.subckt short1 a b
xunit a b 0 rppd w=0.5u l=1.5u b=0
.ends
.subckt short2 a b
x1 a m short1
x2 m b short1
.ends
.subckt short8 a b
x1 a m1 short2
x2 m1 m2 short2
x3 m2 m3 short2
x4 m3 b short2
.ends
.subckt short26 a b
x1 a m1 short8
x2 m1 m2 short8
x3 m2 m3 short8
x4 m3 b short2
.ends

* strings of rppd units of 0.5/50 um
.subckt long1 a b
xunit a b 0 rppd w=0.5u l=50u b=0
.ends
.subckt long2 a b
x1 a m long1
x2 m b long1
.ends
.subckt long8 a b
x1 a m1 long2
x2 m1 m2 long2
x3 m2 m3 long2
x4 m3 b long2
.ends
.subckt long10 a b
x1 a m long8
x2 m b long2
.ends
.subckt long18 a b
x1 a m1 long8
x2 m1 m2 long8
x3 m2 b long2
.ends

* drain arm: 42 short units and 2 rsil units of 0.5/10 um
.subckt arm a b
x1 a m1 short8
x2 m1 m2 short8
x3 m2 m3 short8
x4 m3 m4 short8
x5 m4 m5 short8
x6 m5 m6 short2
xrsil1 m6 m7 0 rsil w=0.5u l=10u b=0
xrsil2 m7 b 0 rsil w=0.5u l=10u b=0
.ends

* bias_gen and the resistors of wien_res; the gates sit at vbn, as through
* the parallel arms, and the bridge is off
.subckt stand_ins xa xb sa sb ba bb vbn cref itail vdd
iitail vdd itail 3u
ifeed vdd cref 1u
xfeed cref vbn long10
xreplica vbn vbn replica_source 0 sg13_hv_nmos w=1.33u l=0.5u ng=1
xreplica_source replica_source 0 long18
xrs sa sb short26
xbridge_a sa ba short8
xbridge_b bb sb short8
xarm_a vdd xa arm
xarm_b vdd xb arm
.ends

vdd vdd 0 3.3
xamp vbn vbn xa xb sa sb ba bb 0 vbn cref itail vdd 0 wien_amp
xstand xa xb sa sb ba bb vbn cref itail vdd stand_ins

.control
set num_threads=1
op
print v(sa) v(sb) v(xamp.da) v(xamp.db) v(xamp.ca) v(xamp.cb) v(xa) v(xb)
print v(xamp.g1a) v(xamp.g1b) v(xamp.g2a) v(xamp.g2b) v(xamp.t1) v(xamp.t2)
print v(vbn) v(cref) v(itail)
.endc
.end
