diffpair_wien_cascode_high systematic input offset with a tail current and resistor loads
* both sources on one tail node; two tails would balance the currents
* whatever the input
xdut da ga s db gb s 0 diffpair_wien_cascode_high
vdd vdd 0 {vdd}
* test equipment
itail s 0 30u
rloada vdd da 33.3k
rloadb vdd db 33.3k
vcm cm 0 1.5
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
let offset_mv_wien_cascode_high = 1000 * v(vid)
print offset_mv_wien_cascode_high
.endc
.end
