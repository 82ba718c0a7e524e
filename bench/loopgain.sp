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
