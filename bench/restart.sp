bias_gen restart with the supply held, after its core was clamped off

* two copies of the block on one steady supply
xheld supply 0 held_itail held_iclk held_ireg held_vbn held_cref bias_gen
xbrief supply 0 brief_itail brief_iclk brief_ireg brief_vbn brief_cref bias_gen
vsupply supply 0 {vdd}

* loads, itail at 0.8 V, iclk at 0.5 V and ireg at the supply - 0.6 V, vbn
* and cref open, as in biasop
vheld_tail held_itail 0 0.8
vheld_clock held_iclk 0 0.5
bheld_regulator held_ireg 0 v = v(supply) - 0.6
vbrief_tail brief_itail 0 0.8
vbrief_clock brief_iclk 0 0.5
bbrief_regulator brief_ireg 0 v = v(supply) - 0.6

* Two switches of each copy stop its core, nmos_gate on vss and pmos_gate on
* the supply. Those of xheld are closed at the operating point, which that
* copy therefore finds with its core stopped and its start-up path settled,
* and open at 2 us. Those of xbrief are open at the operating point, where
* that copy runs, close at 2 us and open again at 7 us: a stop of 5 us.
vhold_held hold_held 0 pwl(0 1 2u 1 2.01u 0)
vhold_brief hold_brief 0 pwl(0 0 2u 0 2.01u 1 7u 1 7.01u 0)
sheld_nmos xheld.nmos_gate 0 hold_held 0 clamp
sheld_pmos xheld.pmos_gate supply hold_held 0 clamp
sbrief_nmos xbrief.nmos_gate 0 hold_brief 0 clamp
sbrief_pmos xbrief.pmos_gate supply hold_brief 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e15

* a replica of xheld's start-up drop diode, as in biasop: with its gate and
* drain at the probed node drop it carries the path's current
edrop drop_copy 0 xheld.drop 0 1
vdropsupply drop_top 0 {vdd}
xdropcopy1 drop_copy drop_copy drop_top drop_top sg13_hv_pmos w=0.3u l=10u ng=1
xdropcopy2 drop_copy drop_copy drop_top drop_top sg13_hv_pmos w=0.3u l=10u ng=1
xdropcopy3 drop_copy drop_copy drop_top drop_top sg13_hv_pmos w=0.3u l=10u ng=1

.control
set num_threads=1
* 30 us after the later release, at most 20 ns a step
tran 10n 37u 0 20n

* output currents in A, vbn and cref in V, the hold signals in V
let tail_held = i(vheld_tail)
let clock_held = -i(vheld_clock)
let regulator_held = i(bheld_regulator)
let vbn_held = v(held_vbn)
let cref_held = v(held_cref)
let hold_held_v = v(hold_held)
let tail_brief = i(vbrief_tail)
let clock_brief = -i(vbrief_clock)
let regulator_brief = i(bbrief_regulator)
let vbn_brief = v(brief_vbn)
let cref_brief = v(brief_cref)
let hold_brief_v = v(hold_brief)

* xheld's start-up path current in nA while its core is held off, and at
* the record's end
let path_na = -1e9 * i(vdropsupply)
meas tran held_path_na find path_na at=1.9u
meas tran end_path_na find path_na at=37u

* read by spec/restart.py
set wr_singlescale
set wr_vecnames
wrdata restart.dat tail_held clock_held regulator_held vbn_held cref_held hold_held_v tail_brief clock_brief regulator_brief vbn_brief cref_brief hold_brief_v
.endc
.end
