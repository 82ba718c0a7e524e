diffpair_wien_boost_pair systematic input offset with a tail current and resistor loads
xdut da ga db gb s 0 diffpair_wien_boost_pair
vdd vdd 0 {vdd}
* test equipment
itail s 0 2u
rloada vdd da 500k
rloadb vdd db 500k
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
let offset_mv_wien_boost_pair = 1000 * v(vid)
print offset_mv_wien_boost_pair
.endc
.end
