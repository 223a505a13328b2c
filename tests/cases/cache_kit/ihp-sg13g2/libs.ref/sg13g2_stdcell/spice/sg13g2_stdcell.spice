* two cells of the small test kit

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP0 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
