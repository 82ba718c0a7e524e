node capacitance of a kit capacitor and a kit MOS gate, for spec/nodecap.py

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

* na: top plate of a MIM capacitor, bottom plate on ground
xcap na 0 cap_cmim w=6.6u l=6.6u
* 1 GOhm gives the top plate a DC path and adds no susceptance
rcap na 0 1g
inject_na 0 na dc 0 ac 1

* nb: gate of an hv nmos at 15 uA in saturation
xmos drain nb 0 0 sg13_hv_nmos w=20u l=0.5u ng=4
ibias 0 drain dc 15u
* The gate takes its DC from the drain, 0.5 V lower, through a 1 MH choke
* that is open at 6 MHz, so vds = vgs + 0.5 V. 1 F holds the drain at AC ground.
vshift choke drain dc -0.5
lchoke choke nb 1meg
cdrain drain 0 1
* the series arm of the oscillator hangs on its gate node, and the post removes it
carm nb 0 663f
inject_nb 0 nb dc 0 ac 1

.control
set num_threads=1
op

* the model's own gate capacitance: intrinsic, the two overlaps with their
* fringe, and the gate-bulk overlap, which PSP gives per finger
let cgg_intrinsic = @n.xmos.nsg13_hv_nmos[cgg]
let cgg_model = cgg_intrinsic + @n.xmos.nsg13_hv_nmos[cgsol] + @n.xmos.nsg13_hv_nmos[cgdol] + 4 * @n.xmos.nsg13_hv_nmos[lp_cgbov]
print cgg_intrinsic cgg_model

* one run per node, with 1 A into that node alone
alter inject_nb acmag=0
ac lin 3 5meg 7meg
let na_re = real(v(na))
let na_im = imag(v(na))
let na_arm = 0 * unitvec(length(frequency))
alter inject_na acmag=0
alter inject_nb acmag=1
ac lin 3 5meg 7meg
let nb_re = real(v(nb))
let nb_im = imag(v(nb))
let nb_arm = @carm[capacitance] * unitvec(length(frequency))

* both runs' columns from the second run's plot, which has the same frequencies
let na_re = ac1.na_re
let na_im = ac1.na_im
let na_arm = ac1.na_arm
set wr_singlescale
set wr_vecnames
wrdata nodecap.dat na_re na_im na_arm nb_re nb_im nb_arm
.endc
.end
