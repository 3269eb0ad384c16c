* mismatch coefficients of the calstats test, thick oxide
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_pmos_delvto_mm  = 0.006
