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
* of the operating point at every corner. From cruder ones it can end with
* the bias core off, since the start-up branch acts only while the supply
* ramps.
.nodeset v(xbias.nmos_gate)=0.65 v(xbias.pmos_gate)={vdd-0.87} v(xbias.multiplier_drain)=0.5 v(xbias.resistor)=0.045 v(xbias.start)=0 v(itail)=0.8 v(vbn)=1.25 v(cref)=1.49
.nodeset v(xamp.g1a)=2.09 v(xamp.g1b)=2.09 v(xamp.g2a)=2.57 v(xamp.g2b)=2.57 v(xamp.p1)={vdd-0.92} v(xamp.p2)={vdd-0.88}
.nodeset v(xamp.da)=1.06 v(xamp.db)=1.06 v(xamp.ca)=1.49 v(xamp.cb)=1.49 v(xamp.t1)=0.33 v(xamp.t2)=0.68 v(sa)=0.42 v(sb)=0.42 v(xa)={vdd-0.55} v(xb)={vdd-0.55}
.nodeset v(na)=1.25 v(nb)=1.25

* Newton's method settles the buffer's latch-free chain from these.
.nodeset v(xbuf.pa)={vdd-0.8} v(xbuf.pb)={vdd-0.8} v(xbuf.nd)=0.6 v(xbuf.o)=0 v(xbuf.o1)={vdd} v(xbuf.o2)=0 v(clk)={vdd}
.nodeset v(xreg.vrep)={vdd-0.32} v(xreg.vpk)={vdd-1.1} v(xreg.det)=0.3 v(regulator_bridge)={vdd-0.35} v(integrator)={vdd-0.35}

* test equipment; ireg stays open, as in wien_osc
ebuffer vbn_copy 0 vbn 0 1
* gates held at AC ground through 1 F while the source and output nodes
* are measured, set free for their own run
rhold_a na hold_a 1e-3
rhold_b nb hold_b 1e-3
chold_a hold_a 0 1
chold_b hold_b 0 1
isa 0 sa dc 0 ac 0
isb 0 sb dc 0 ac 0
ina 0 na dc 0 ac 0
inb 0 nb dc 0 ac 0
ixa 0 xa dc 0 ac 0
ixb 0 xb dc 0 ac 0
iarm_na 0 arm_na dc 0 ac 0
iarm_nb 0 arm_nb dc 0 ac 0
iarm_xa 0 arm_xa dc 0 ac 0
iarm_xb 0 arm_xb dc 0 ac 0

.control
set num_threads=1
* source nodes; Rs is no arm of the network
alter isa ac = 1
alter isb ac = -1
ac lin 3 5.9meg 6.1meg
let sa_re = real(v(sa))
let sa_im = imag(v(sa))
let sb_re = -real(v(sb))
let sb_im = -imag(v(sb))
set source_plot = $curplot
alter isa ac = 0
alter isb ac = 0

* gate nodes, with the parallel arms
alter rhold_a = 1e12
alter rhold_b = 1e12
alter ina ac = 1
alter inb ac = -1
alter iarm_na ac = 1
alter iarm_nb ac = -1
ac lin 3 5.9meg 6.1meg
let na_re = real(v(na))
let na_im = imag(v(na))
let nb_re = -real(v(nb))
let nb_im = -imag(v(nb))
let na_arm = imag(1 / v(arm_na)) / (2 * pi * real(frequency))
let nb_arm = -imag(1 / v(arm_nb)) / (2 * pi * real(frequency))
set gate_plot = $curplot
alter ina ac = 0
alter inb ac = 0
alter iarm_na ac = 0
alter iarm_nb ac = 0

* output nodes, with the drain arms
alter rhold_a = 1e-3
alter rhold_b = 1e-3
alter ixa ac = 1
alter ixb ac = -1
alter iarm_xa ac = 1
alter iarm_xb ac = -1
ac lin 3 5.9meg 6.1meg
let xa_re = real(v(xa))
let xa_im = imag(v(xa))
let xb_re = -real(v(xb))
let xb_im = -imag(v(xb))
let xa_arm = imag(1 / v(arm_xa)) / (2 * pi * real(frequency))
let xb_arm = -imag(1 / v(arm_xb)) / (2 * pi * real(frequency))
let sa_re = {$source_plot}.sa_re
let sa_im = {$source_plot}.sa_im
let sb_re = {$source_plot}.sb_re
let sb_im = {$source_plot}.sb_im
let sa_arm = 0 * real(frequency)
let sb_arm = 0 * real(frequency)
let na_re = {$gate_plot}.na_re
let na_im = {$gate_plot}.na_im
let nb_re = {$gate_plot}.nb_re
let nb_im = {$gate_plot}.nb_im
let na_arm = {$gate_plot}.na_arm
let nb_arm = {$gate_plot}.nb_arm

* read by spec/nodecap.py
set wr_singlescale
set wr_vecnames
wrdata nodecap.dat sa_re sa_im sa_arm sb_re sb_im sb_arm na_re na_im na_arm nb_re nb_im nb_arm xa_re xa_im xa_arm xb_re xb_im xb_arm
.endc
.end
