* one kit finger of 4/1 um
.subckt mismatch_finger d g s b
Xf d g s b sg13_hv_nmos w=4u l=1u ng=1
.ends mismatch_finger
