* device subcircuits of the small test kit

.subckt sg13_lv_nmos d g s b w=0.15u l=0.13u
.include sg13g2_moslv_parm.lib
Nsg13_lv_nmos d g s b sg13g2_lv_nmos w={w} l={l}
.ends

.subckt sg13_lv_pmos d g s b w=0.15u l=0.13u
.include sg13g2_moslv_parm.lib
Nsg13_lv_pmos d g s b sg13g2_lv_pmos w={w} l={l}
.ends
