* test values, round numbers for hand answers
.LIB cap_typ_mismatch
.param cap_carea = 2E-15
.ENDL cap_typ_mismatch
