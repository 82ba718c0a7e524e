* mirror of 2 reference, 6 and 2 output fingers of 4/1 um, two dummies
.subckt mismatch_mirror in out1 out2 s b
Xdummy1 s s s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger1 out1 in s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger2 in in s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger3 out1 in s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger4 out2 in s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger5 out1 in s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger6 out1 in s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger7 out2 in s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger8 in in s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger9 out1 in s b sg13_hv_nmos w=4u l=1u ng=1
Xfinger10 out1 in s b sg13_hv_nmos w=4u l=1u ng=1
Xdummy2 s s s b sg13_hv_nmos w=4u l=1u ng=1
.ends mismatch_mirror
