nodecap: node capacitance of the transconductor as Im(Y)/omega at 6 MHz
* wien_amp with its drain arms, degeneration and bias, the bridge fully on.
* Each pair of nodes takes 1 A and -1 A at once, as the two halves swing in
* antiphase, so the middle of Rs stays at AC ground, and the b node's
* voltage is written per ampere into it, that is negated. A second wien_res,
* alone, takes the same currents at its arm ends, which gives the arms' own
* admittance that the post script removes.
xbias vdd 0 itail iclk ireg vbn cref bias_gen
xamp nb na xa xb sa sb ba bb vdd vbn cref itail vdd 0 wien_amp
xres vdd vbn xa xb na nb sa sb ba bb 0 wien_res
xarms vdd vbn_copy arm_xa arm_xb arm_na arm_nb 0 0 0 0 0 wien_res
vdd vdd 0 {vdd}

* Newton's method starts from these guesses, which lie within about 0.1 V
* of the operating point at every corner. Without those of bias_gen,
* loopgain found no operating point at 6 of 15 points, and nodecap at ff
* -40 C ended with vbn at 0.05 V and the multiplier's cascode off
* (miss:wien:op_from_zero).
.nodeset v(xbias.nmos_gate)=0.65 v(xbias.pmos_gate)={vdd-0.87} v(xbias.multiplier_drain)=0.5 v(xbias.resistor)=0.045 v(xbias.start)=0 v(itail)=0.8 v(vbn)=1.25 v(cref)=1.49
.nodeset v(xamp.g1a)=2.09 v(xamp.g1b)=2.09 v(xamp.g2a)=2.57 v(xamp.g2b)=2.57 v(xamp.p1)={vdd-0.92} v(xamp.p2)={vdd-0.88}
.nodeset v(xamp.da)=1.06 v(xamp.db)=1.06 v(xamp.ca)=1.49 v(xamp.cb)=1.49 v(xamp.t1)=0.33 v(xamp.t2)=0.68 v(sa)=0.42 v(sb)=0.42 v(xa)={vdd-0.55} v(xb)={vdd-0.55}
.nodeset v(na)=1.25 v(nb)=1.25

* test equipment
vclock iclk 0 0.5
bregulator ireg 0 v = v(vdd) - 0.6

* the probes, the AC runs and the data file, shared with nodecap_osc
.include $ROOT/bench/nodecap_measure.inc
