pnoise: phase noise of the running oscillator at 100 kHz offset
* A transient holds no device noise, so the oscillator runs with trnoise
* sources sized by a .noise run of a separate copy of the transconductor and
* by 4kT/R of each arm. The netlist is read twice, the copy first and, after
* alterparam and reset, the oscillator alone.
.param transient = 0

* Trnoise sets a breakpoint at every sample and ngspice cuts its step after
* each one, so the sample sets the run time. At 10 ns the noise falls by
* 2.6% at 6.3 MHz and by half at 32 MHz.
.param sample = 10n
.csparam sample = {sample}
.param amplifier_white = 0 amplifier_flicker = 0 drain_white = 0 parallel_white = 0
.param supply = {vdd}
.param preset = {vdd < 3.15 ? 1.235 : (vdd > 3.45 ? 1.155 : 1.225)}
.param release = 6u

.if (transient == 0)

vdd vdd 0 {vdd}

* arms at this temperature, both halves joined as in osc
xarms arms_vdd arms_vbn arms_xa arms_xa arms_na arms_na 0 0 0 0 0 wien_res
vdrain_top arms_vdd 0 {vdd}
vdrain arms_xa 0 {vdd - 0.6}
vparallel_bottom arms_vbn 0 1.2
vparallel arms_na 0 1.3
bkelvin kelvin 0 v = temper + 273.15

* transconductor copy, biased as in ampphase
xbias vdd 0 itail iclk ireg vbn cref bias_gen
xamp ga gb xa xb sa sb ba bb bridge vbn cref itail vdd 0 wien_amp
xres vdd gates drain_a drain_b gates gates sa sb ba bb 0 wien_res
* guesses as in ampphase, where the reason stands
.nodeset v(xbias.nmos_gate)=0.65 v(xbias.pmos_gate)={vdd-0.87} v(xbias.multiplier_drain)=0.5 v(xbias.resistor)=0.045 v(xbias.start)=0 v(itail)=0.8 v(vbn)=1.25 v(cref)=1.49
.nodeset v(xamp.g1a)=2.09 v(xamp.g1b)=2.09 v(xamp.g2a)=2.57 v(xamp.g2b)=2.57 v(xamp.p1)={vdd-0.92} v(xamp.p2)={vdd-0.88}
.nodeset v(xamp.da)=1.06 v(xamp.db)=1.06 v(xamp.ca)=1.49 v(xamp.cb)=1.49 v(xamp.t1)=0.33 v(xamp.t2)=0.68 v(sa)=0.42 v(sb)=0.42 v(xa)={vdd-0.55} v(xb)={vdd-0.55}
vclock iclk 0 0.5
bregulator ireg 0 v = v(vdd) - 0.6
vbridge bridge 0 0

* gates driven around vbn
* Both ends of the parallel arms sit on the one ideal node, which keeps
* their noise out of the copy.
egates gates 0 vbn 0 1
egate_a ga gates drive 0 0.5
egate_b gb gates drive 0 -0.5
vdrive drive 0 dc 0 ac 1

* Each output is held at AC ground by 1 F through a 0 V source that reads its
* current. The drain arm reaches the output through 1 kH, a short at DC that
* keeps the arm's own noise out of the measured current above about 1 kHz.
vout_a xa hold_a 0
vout_b xb hold_b 0
chold_a hold_a 0 1
chold_b hold_b 0 1
ldrain_a xa drain_a 1k
ldrain_b xb drain_b 1k

* differential output current as a voltage, 1 V/A
hout_b out out_middle vout_b 1
hout_a out_middle 0 vout_a -1

.else

* oscillator, started as in osc
.include $ROOT/bench/osc_core.inc

* noise of the transconductor between the outputs and of each arm across it
inoise_amplifier outp outn trnoise({amplifier_white} {sample} 1 {amplifier_flicker})
inoise_drain_a outp vdd trnoise({drain_white} {sample} 0 0)
inoise_drain_b outn vdd trnoise({drain_white} {sample} 0 0)
inoise_parallel_a xosc.na xosc.vbn trnoise({parallel_white} {sample} 0 0)
inoise_parallel_b xosc.nb xosc.vbn trnoise({parallel_white} {sample} 0 0)

.endif

.control
set num_threads=1

* arms and temperature
op
let rs = 2 * (v(arms_vdd) - v(arms_xa)) / -i(vdrain_top)
let rp = 2 * (v(arms_na) - v(arms_vbn)) / -i(vparallel)
set rs_ohm = "$&rs"
set rp_ohm = "$&rp"
set kelvin = "$&v(kelvin)"

* bridge gate for G R = 3 at 6 MHz, by bisection as in ampphase
set lower = 0
set upper = "$&v(vdd)"
alter vbridge dc = $upper
ac lin 1 6meg 6meg
let gr = mag((i(vout_b) - i(vout_a)) / (v(ga) - v(gb))) * $rs_ohm
if gr < 3
  echo "pnoise: G R stays below 3 with the bridge fully on"
  quit 1
end
repeat 12
  let middle = ($lower + $upper) / 2
  set bridge = "$&middle"
  alter vbridge dc = $bridge
  ac lin 1 6meg 6meg
  let gr = mag((i(vout_b) - i(vout_a)) / (v(ga) - v(gb))) * $rs_ohm
  if gr < 3
    set lower = $bridge
  else
    set upper = $bridge
  end
end
let middle = ($lower + $upper) / 2
set bridge = "$&middle"
alter vbridge dc = $bridge
ac lin 1 6meg 6meg
let g = 1e6 * mag((i(vout_b) - i(vout_a)) / (v(ga) - v(gb)))
set g_us = "$&g"

* input device, four fingers
op
let gm = 4e6 * @n.xamp.xinput.xa1.nsg13_hv_nmos[gm]
let gmb = 4e6 * @n.xamp.xinput.xa1.nsg13_hv_nmos[gmb]
set gm_us = "$&gm"
set gmb_us = "$&gmb"

* The differential output current noise is taken as white + flicker / f
* through its values at 1 kHz and 6.31 MHz, both points of the sweep.
noise v(out) vdrive dec 10 1k 100meg
setplot previous
let density = onoise_spectrum^2
let flicker = (density[0] - density[38]) / (1 / frequency[0] - 1 / frequency[38])
let white = density[38] - flicker / frequency[38]
set wr_singlescale
set wr_vecnames
wrdata amplifier.dat density

* Trnoise of rms NA every NT has the one-sided density 2 NA^2 NT, and its
* 1/f part of amplitude NAMP the density NAMP^2 / (pi f). The source between
* the outputs carries a quarter of the differential density.
* The densities are not scaled up. The same run with every source at zero
* shows a numerical floor more than 30 dB below the figure at 100 kHz.
let amplifier_white = sqrt(white / 4 / (2 * sample))
let amplifier_flicker = sqrt(pi * flicker / 4)
let drain_white = sqrt(4 * 1.380649e-23 * $kelvin / $rs_ohm / (2 * sample))
let parallel_white = sqrt(4 * 1.380649e-23 * $kelvin / $rp_ohm / (2 * sample))

* read by spec/pnoise.py, densities per half
let rs_kohm = $rs_ohm / 1000
let rp_kohm = $rp_ohm / 1000
let white_half = white / 2
let flicker_half = flicker / 2
let sample_ns = sample * 1e9
echo "rs_arm_kohm = $&rs_kohm"
echo "rp_arm_kohm = $&rp_kohm"
echo "temp_k = $kelvin"
echo "bridge_v = $bridge"
echo "g_us = $g_us"
echo "gm_us = $gm_us"
echo "gmb_us = $gmb_us"
echo "white_a2_hz = $&white_half"
echo "flicker_a2 = $&flicker_half"
echo "sample_ns = $&sample_ns"
echo "amplifier_white_a = $&amplifier_white"
echo "amplifier_flicker_a = $&amplifier_flicker"
echo "drain_white_a = $&drain_white"
echo "parallel_white_a = $&parallel_white"

alterparam amplifier_white = $&amplifier_white
alterparam amplifier_flicker = $&amplifier_flicker
alterparam drain_white = $&drain_white
alterparam parallel_white = $&parallel_white
alterparam transient = 1
reset

* the record starts 8 us after the release, as in osc
save outp outn
tran 1n 66u 14u 2n uic
let outp = v(outp)
let outn = v(outn)
wrdata pnoise.dat outp outn
.endc
.end
