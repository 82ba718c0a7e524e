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
