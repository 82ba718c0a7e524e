nodecap_osc: node capacitance at the outputs and gates of wien_osc as Im(Y)/omega at 6 MHz
* The cells of wien_osc but wien_cap, whose admittance is an arm's: wien_amp
* with its drain arms, degeneration and bias, the bridge fully on, and the
* regulator and the clock buffer on the outputs, as the top cell joins them.
* Each pair of nodes takes 1 A and -1 A at once, as the two halves swing in
* antiphase, so the middle of Rs stays at AC ground, and the b node's
* voltage is written per ampere into it, that is negated. A second wien_res,
* alone, takes the same currents at its arm ends, which gives the arms' own
* admittance that the post script removes.
xbias vdd 0 itail iclk ireg vbn cref bias_gen
xamp nb na xa xb sa sb ba bb vdd vbn cref itail vdd 0 wien_amp
xres vdd vbn xa xb na nb sa sb ba bb 0 wien_res
xarms vdd vbn_copy arm_xa arm_xb arm_na arm_nb 0 0 0 0 0 wien_res
xreg xa xb regulator_bridge integrator itail vdd 0 wien_reg
xbuf xa xb clk iclk vdd 0 wien_buf
cclock clk 0 50f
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

* Newton's method starts the buffer and the regulator from these.
.nodeset v(xbuf.pa)={vdd-0.8} v(xbuf.pb)={vdd-0.8} v(xbuf.nd)=0.6 v(xbuf.o)=0 v(xbuf.o1)={vdd} v(xbuf.o2)=0 v(clk)={vdd}
.nodeset v(xreg.vrep)={vdd-0.32} v(xreg.vpk)={vdd-1.1} v(xreg.det)=0.3 v(regulator_bridge)={vdd-0.35} v(integrator)={vdd-0.35}

* test equipment; ireg stays open, as in wien_osc

* the probes, the AC runs and the data file, shared with nodecap
.include $ROOT/bench/nodecap_measure.inc
