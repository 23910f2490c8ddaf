* brl_bitcell: 6T SRAM cell, sg13_lv devices, q on the BL side
.subckt brl_bitcell BL BLB WL VDDC VSS
xpg_q BL WL q VSS sg13_lv_nmos w=0.30u l=0.13u
xpd_q q qb VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xpu_q q qb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u
xpg_qb BLB WL qb VSS sg13_lv_nmos w=0.30u l=0.13u
xpd_qb qb q VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xpu_qb qb q VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u
.ends brl_bitcell
