* mirror whose fingers have two gates each
.subckt mismatch_mirror_gates in out1 s b
Xfinger1 out1 in s b sg13_hv_nmos w=4u l=1u ng=2
Xfinger2 in in s b sg13_hv_nmos w=4u l=1u ng=2
.ends mismatch_mirror_gates
