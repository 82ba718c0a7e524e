osc: frequency, amplitude and supply current of the running oscillator
* The supply ramps in 1 us, since the operating point alone can settle with
* the bias core off at ss and -40 C. The integrator and the bridge gate are
* held until 6 us, a little above the highest settled bridge gate of the
* corners at the run's supply, so that the oscillation grows at once from a
* kick and the regulator pulls it down; the record starts 8 us later. A
* release at 3 us left amp_drift_pct at -1.4% to -8.8%, since vbn is still
* 0.1 to 0.2 V high then. Separate copies of wien_res and wien_cap give the
* arms at the run's corner and temperature.
.param supply = {vdd}
.param preset = {vdd < 3.15 ? 1.245 : (vdd > 3.45 ? 1.165 : 1.24)}
.param release = 6u
.include $ROOT/bench/osc_core.inc

* arms at this corner and temperature, each held at its level in the oscillator
* Both halves are joined, so each figure is the mean of the two arms.
xarms arms_vdd arms_vbn arms_xa arms_xa arms_na arms_na 0 0 0 0 0 wien_res
vdrain_top arms_vdd 0 {vdd}
vdrain arms_xa 0 {vdd - 0.6}
vparallel_bottom arms_vbn 0 1.2
vparallel arms_na 0 1.3
xseries series_x series_n series_x series_n 0 wien_cap
vseries_top series_x 0 dc 2.7 ac 1
vseries_bottom series_n 0 1.2

* one finger of the tail sink at the oscillator's own gate level, for the
* model's own saturation voltage at the end of the run
xsink_copy sink_drain sink_gate 0 0 sg13_hv_nmos w=0.75u l=1.5u ng=1
esink_gate sink_gate 0 xosc.itail 0 1
vsink_drain sink_drain 0 0.4


* KLU runs this transient about a fifth faster than the default solver with
* the same figures within 0.01% (oscillator design page, section Run time)
.option klu
.control
set num_threads=1
op
let rs = 2 * (v(arms_vdd) - v(arms_xa)) / -i(vdrain_top) / 1000
let rp = 2 * (v(arms_na) - v(arms_vbn)) / -i(vparallel) / 1000
set rs_value = "$&rs"
set rp_value = "$&rp"
ac lin 1 6meg 6meg
let cs = imag(i(vseries_bottom)) / (2 * 2 * pi * 6e6) * 1e15
set cs_value = "$&cs"
* read by spec/osc.py
echo "rs_arm_kohm = $rs_value"
echo "rp_arm_kohm = $rp_value"
echo "cs_arm_ff = $cs_value"
set wr_singlescale
set wr_vecnames
save all @n.xsink_copy.nsg13_hv_nmos[vdss]
* A largest step of 2.5 ns reads the frequency 0.025% below a 2 ns run at tt
* 27 C and 0.018% below at ss 125 C, and saves a fifth of the time.
tran 1n 18.6u 14u 2.5n uic
let vdsat = @n.xsink_copy.nsg13_hv_nmos[vdss]
let last = length(vdsat) - 1
let vdsat_end = vdsat[last]
echo "sink_vdsat_v = $&vdsat_end"
let clk = v(clk)
let outp = v(outp)
let outn = v(outn)
let na = v(xosc.na)
let nb = v(xosc.nb)
let sa = v(xosc.sa)
let sb = v(xosc.sb)
let vdd = v(vdd)
let idd = -i(vdd)
wrdata osc.dat clk outp outn na nb sa sb vdd idd
.endc
.end
