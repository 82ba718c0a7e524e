bias_gen restart with the supply held, after its core was clamped off

* one copy of the block on a steady supply
xdut supply 0 itail iclk ireg vbn cref bias_gen
vsupply supply 0 {vdd}

* loads, itail at 0.8 V, iclk at 0.5 V and ireg at the supply - 0.6 V, vbn
* and cref open, as in biasop
vtail itail 0 0.8
vclock iclk 0 0.5
bregulator ireg 0 v = v(supply) - 0.6

* Two switches hold the core off: nmos_gate on vss and pmos_gate on the
* supply. They are closed at the operating point, which the block therefore
* finds with its core stopped and its start-up path settled, and open at
* 2 us, 10 ns after the hold signal starts to fall.
vhold hold 0 pwl(0 1 2u 1 2.01u 0)
snmos xdut.nmos_gate 0 hold 0 clamp
spmos xdut.pmos_gate supply hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e15

* a replica of the start-up path's drop diode, as in biasop: with its gate
* and drain at the probed node drop it carries the path's current
edrop drop_copy 0 xdut.drop 0 1
vdropsupply drop_top 0 {vdd}
xdropcopy drop_copy drop_copy drop_top drop_top sg13_hv_pmos w=0.3u l=10u ng=1 m=3

.control
set num_threads=1
* 30 us after the release, at most 20 ns a step
tran 10n 32u 0 20n

* output currents in A, vbn and cref in V, the hold signal in V
let tail = i(vtail)
let clock = -i(vclock)
let regulator = i(bregulator)
let vbn_v = v(vbn)
let cref_v = v(cref)
let hold_v = v(hold)

* the start-up path's current in nA while the core is held off, and at the
* record's end
let path_na = -1e9 * i(vdropsupply)
meas tran held_path_na find path_na at=1.9u
meas tran end_path_na find path_na at=32u

* read by spec/restart.py
set wr_singlescale
set wr_vecnames
wrdata restart.dat tail clock regulator vbn_v cref_v hold_v
.endc
.end
