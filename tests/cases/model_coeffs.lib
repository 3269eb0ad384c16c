* mismatch coefficients for the mismatch zeroing test
.param fake_nmos_delvto_mm  = 0.0039
.param fake_nmos_dl_mm      = 2e-9
.param fake_pmos_delvto_mm=0.0022
.param fake_area_mm = 'agauss(1, 0.01, 1)'
.param fake_nmos_other = 1.5
.subckt fake a b
.param inner_mm = 0.01
R1 a b 1k
.ends fake
