.LIB mos_tt
  .param sg13g2_lv_nmos_toxo = 1.0
  .param sg13g2_lv_pmos_toxo = 1.0
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo = 1.1
  .param sg13g2_lv_pmos_toxo = 1.1
.ENDL mos_ss
