* device parameters of the small test kit
.model sg13g2_lv_nmos psp103 type=1 toxo=2.24e-9 vfbo={-1.0*sg13g2_lv_nmos_vfbo}
.model sg13g2_lv_pmos psp103 type=-1 toxo=2.24e-9 vfbo={-1.0*sg13g2_lv_pmos_vfbo}
