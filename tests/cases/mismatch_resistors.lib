* test values, round numbers for hand answers
.subckt rsil 1 2 bn
.param w=0.5e-6 l=0.5e-6
+rzspec=9e-6
NR1 1 bn 2 dt rmod_rsil L=l W=w
.model rmod_rsil r3_cmc
+smm_rsh=9
+smm_w=0.09
+smm_l=0.09
.ends rsil

.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+rzspec=50e-6
+rz=rzspec/w
NR1 1 bn 2 dt res_rppd L=l W=w
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=2.0 ; relative standard deviation for rsh [%]
+smm_w=0.02
+smm_l=0.02
.ends rppd
