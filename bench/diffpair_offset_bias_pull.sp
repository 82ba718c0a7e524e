diffpair_bias_pull systematic input offset with a tail current and resistor loads
* both sources on one tail node; two tails would balance the currents
* whatever the input
* a weak pair of 0.35/10 um fingers, so a 0.5 uA tail and 1 MOhm loads
xdut da ga s db gb s vdd diffpair_bias_pull
vdd vdd 0 {vdd}
* test equipment
itail vdd s 0.5u
rloada da 0 1meg
rloadb db 0 1meg
vcm cm 0 1.2
* balancing loop
* A's drain falls as its gate rises, for nmos and pmos alike, so a high
* gain from the drain difference to the differential input closes a
* negative loop; its output settles at the input offset.
eloop vid 0 da db 1e4
egatea ga cm vid 0 0.5
egateb gb cm vid 0 -0.5
.nodeset v(vid)=0
.control
op
let offset_mv_bias_pull = 1000 * v(vid)
print offset_mv_bias_pull
.endc
.end
