* pmos pair of two devices of 4 fingers of 2/2 um
.subckt mismatch_pair da ga db gb s b
Xdummy1 s s s b sg13_hv_pmos w=2u l=2u ng=1
Xa1 da ga s b sg13_hv_pmos w=2u l=2u ng=1
Xb1 db gb s b sg13_hv_pmos w=2u l=2u ng=1
Xa2 da ga s b sg13_hv_pmos w=2u l=2u ng=1
Xb2 db gb s b sg13_hv_pmos w=2u l=2u ng=1
Xb3 db gb s b sg13_hv_pmos w=2u l=2u ng=1
Xa3 da ga s b sg13_hv_pmos w=2u l=2u ng=1
Xb4 db gb s b sg13_hv_pmos w=2u l=2u ng=1
Xa4 da ga s b sg13_hv_pmos w=2u l=2u ng=1
Xdummy2 s s s b sg13_hv_pmos w=2u l=2u ng=1
.ends mismatch_pair
