ampphase: transconductor phase and transconductance at 6 MHz, bridge at G R = 3
* wien_amp with its drain arms, degeneration and bias. The gates are driven
* around vbn, and the parallel arms load them as the networks would. Each
* output is held by 1 F to ground through a 0 V source that reads its current.
xbias vdd 0 itail iclk ireg vbn cref bias_gen
xamp ga gb xa xb sa sb ba bb bridge vbn cref itail vdd 0 wien_amp
xres arms vbn xa xb gb ga sa sb ba bb 0 wien_res
vdd vdd 0 {vdd}

* Newton's method starts from these guesses, which lie within about 0.1 V
* of the operating point at every corner. Without those of bias_gen,
* loopgain found no operating point at 6 of 15 points, and nodecap at ff
* -40 C ended with vbn at 0.05 V and the multiplier's cascode off
* (miss:wien:op_from_zero).
.nodeset v(xbias.nmos_gate)=0.65 v(xbias.pmos_gate)={vdd-0.87} v(xbias.multiplier_drain)=0.5 v(xbias.resistor)=0.045 v(xbias.start)=0 v(itail)=0.8 v(vbn)=1.25 v(cref)=1.49
.nodeset v(xamp.g1a)=2.09 v(xamp.g1b)=2.09 v(xamp.g2a)=2.57 v(xamp.g2b)=2.57 v(xamp.p1)={vdd-0.92} v(xamp.p2)={vdd-0.88}
.nodeset v(xamp.da)=1.06 v(xamp.db)=1.06 v(xamp.ca)=1.49 v(xamp.cb)=1.49 v(xamp.t1)=0.33 v(xamp.t2)=0.68 v(sa)=0.42 v(sb)=0.42 v(xa)={vdd-0.55} v(xb)={vdd-0.55}
.nodeset v(ga)=1.25 v(gb)=1.25
varms vdd arms 0
vbridge bridge 0 0

* test equipment
vclock iclk 0 0.5
bregulator ireg 0 v = v(vdd) - 0.6
ebuffer vbn_copy 0 vbn 0 1
egate_a ga vbn_copy drive 0 0.5
egate_b gb vbn_copy drive 0 -0.5
vdrive drive 0 dc 0 ac 1
vout_a xa hold_a 0
vout_b xb hold_b 0
chold_a hold_a 0 1
chold_b hold_b 0 1

.control
set num_threads=1
* drain arm resistance at this corner and temperature
op
let arm = (v(vdd) - (v(xa) + v(xb)) / 2) / (i(varms) / 2)
set arm_ohm = "$&arm"
echo "arm_kohm = $&arm"

* The bridge gate is found by bisection, 12 halvings between 0 V and the
* supply, about 1 mV; G R rises with the gate voltage. Vectors belong to
* the plot of one analysis, so the bounds are kept as variables.
set lower = 0
set upper = "$&v(vdd)"
alter vbridge dc = $upper
ac lin 1 6meg 6meg
let gr = mag((i(vout_b) - i(vout_a)) / (v(ga) - v(gb))) * $arm_ohm
if gr < 3
  echo "ampphase: G R stays below 3 with the bridge fully on"
  quit 1
end
repeat 12
  let middle = ($lower + $upper) / 2
  set bridge = "$&middle"
  alter vbridge dc = $bridge
  ac lin 1 6meg 6meg
  let gr = mag((i(vout_b) - i(vout_a)) / (v(ga) - v(gb))) * $arm_ohm
  if gr < 3
    set lower = $bridge
  else
    set upper = $bridge
  end
end
let middle = ($lower + $upper) / 2
set bridge = "$&middle"
alter vbridge dc = $bridge
echo "bridge_v = $bridge"

* read by spec/ampphase.py
ac lin 3 5.9meg 6.1meg
let iout = i(vout_b) - i(vout_a)
let vin = v(ga) - v(gb)
let iout_re = real(iout)
let iout_im = imag(iout)
let vin_re = real(vin)
let vin_im = imag(vin)
set wr_singlescale
set wr_vecnames
wrdata ampphase.dat iout_re iout_im vin_re vin_im
.endc
.end
