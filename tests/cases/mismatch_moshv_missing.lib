* test values, round numbers for hand answers
.param sg13g2_hv_nmos_delvto_mm  = 0.010
.param sg13g2_hv_nmos_dw_mm      = 2e-9
.param sg13g2_hv_nmos_dl_mm      = 2e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.005
.param sg13g2_hv_pmos_factuo_mm  = 0.002
.param sg13g2_hv_pmos_dw_mm      = 1e-9
.param sg13g2_hv_pmos_dl_mm      = 1e-9
