* corner library for the mismatch zeroing test
.LIB mos_tt
  .param fake_nmos_vfbo = 1.0
  .include model_coeffs_plain.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param fake_nmos_vfbo = 1.0
  .include model_coeffs.lib
.ENDL mos_tt_mismatch

.LIB cap_typ
  .param fake_cap = 1.0
.ENDL cap_typ
