* test values, round numbers for hand answers
.LIB res_typ
  .param rsh_rppd  = 999.0
.ENDL res_typ

.LIB res_typ_mismatch
  .param rsh_rppd  = 200.0
  .param rsh_rsil  = 9.0
.ENDL res_typ_mismatch
