ampphase: transconductor phase and transconductance at 6 MHz, bridge at G R = 3
* wien_amp with its drain arms, degeneration and bias. The gates are driven
* around vbn, and the parallel arms load them as the networks would. Each
* output is held by 1 F to ground through a 0 V source that reads its current.
xbias vdd 0 itail iclk ireg vbn cref bias_gen
xamp ga gb xa xb sa sb ba bb bridge vbn cref itail vdd 0 wien_amp
xres arms vbn xa xb gb ga sa sb ba bb 0 wien_res
vdd vdd 0 {vdd}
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
