* device corners of the small test kit

.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo = 1.0
  .param sg13g2_lv_pmos_vfbo = 1.0
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_vfbo = 1.02
  .param sg13g2_lv_pmos_vfbo = 1.02
  .include sg13g2_moslv_stat.lib
  .include sg13g2_moslv_mod.lib
.ENDL mos_ss
