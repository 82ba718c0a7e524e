* group 1 of 4 units and group 2 of 1 unit of 5/5 um, one dummy
.subckt mismatch_caparray p1 n1 p2 n2 sub
Xd1 sub sub cap_cmim w=5u l=5u
Xu1 p1 n1 cap_cmim w=5u l=5u
Xu2 p2 n2 cap_cmim w=5u l=5u
Xu3 n1 p1 cap_cmim w=5u l=5u
Xu4 p1 n1 cap_cmim w=5u l=5u
Xu5 p1 n1 cap_cmim w=5u l=5u
.ends mismatch_caparray
