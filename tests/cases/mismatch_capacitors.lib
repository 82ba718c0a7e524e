* test values, round numbers for hand answers
.model cmim_core C (TC1=3.6E-6 CJ=cap_carea CJSW=50E-18)

.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'
.ends cap_cmim

.subckt cap_rfcmim PLUS MINUS bn
.param cap_carea_mm='agauss(1, 0.09, (mm_ok != 1 ? 0 : 1))'
.ends cap_rfcmim
