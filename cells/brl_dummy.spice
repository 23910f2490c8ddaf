* brl_dummy: edge dummy, the bitcell's devices with both pass gates on VSS and qb tied to VDDC
.subckt brl_dummy BL BLB VDDC VSS
xpg_q BL VSS q VSS sg13_lv_nmos w=0.30u l=0.13u
xpd_q q VDDC VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xpu_q q VDDC VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u
xpg_qb BLB VSS VDDC VSS sg13_lv_nmos w=0.30u l=0.13u
xpd_qb VDDC q VSS VSS sg13_lv_nmos w=0.60u l=0.13u
xpu_qb VDDC q VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u
.ends brl_dummy
