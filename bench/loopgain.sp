loopgain: differential loop gain at power-up, both cross connections broken
* Each gate is driven from the other half's network node through a 0 V
* source that carries the test signal in antiphase, so the loop stays closed
* at DC and each network node keeps the gate as its load. The bridge is
* fully on, as at power-up.
xbias vdd 0 itail iclk ireg vbn cref bias_gen
xamp ga gb xa xb sa sb ba bb vdd vbn cref itail vdd 0 wien_amp
xres vdd vbn xa xb na nb sa sb ba bb 0 wien_res
xcap xa na xb nb 0 wien_cap
vdd vdd 0 {vdd}

* Newton's method starts from these guesses, which lie within about 0.1 V
* of the operating point at every corner. Without those of bias_gen,
* loopgain found no operating point at 6 of 15 points, and nodecap at ff
* -40 C ended with vbn at 0.05 V and the multiplier's cascode off
* (miss:wien:op_from_zero).
.nodeset v(xbias.nmos_gate)=0.65 v(xbias.pmos_gate)={vdd-0.87} v(xbias.multiplier_drain)=0.5 v(xbias.resistor)=0.045 v(xbias.start)=0 v(itail)=0.8 v(vbn)=1.25 v(cref)=1.49
.nodeset v(xamp.g1a)=2.09 v(xamp.g1b)=2.09 v(xamp.g2a)=2.57 v(xamp.g2b)=2.57 v(xamp.p1)={vdd-0.92} v(xamp.p2)={vdd-0.88}
.nodeset v(xamp.da)=1.06 v(xamp.db)=1.06 v(xamp.ca)=1.49 v(xamp.cb)=1.49 v(xamp.t1)=0.33 v(xamp.t2)=0.68 v(sa)=0.42 v(sb)=0.42 v(xa)={vdd-0.55} v(xb)={vdd-0.55}
.nodeset v(ga)=1.25 v(gb)=1.25 v(na)=1.25 v(nb)=1.25

* test equipment
vclock iclk 0 0.5
bregulator ireg 0 v = v(vdd) - 0.6
vbreak_a ga nb dc 0 ac 0.5
vbreak_b gb na dc 0 ac -0.5

.control
set num_threads=1
ac dec 100 1meg 30meg
let loop = (v(nb) - v(na)) / (v(ga) - v(gb))
let gain_re = real(loop)
let gain_im = imag(loop)
* read by spec/loopgain.py
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat gain_re gain_im
.endc
.end
