* statistical offsets of the small test kit, used by mos_ss only
.param sg13g2_lv_nmos_stat = 0.0
