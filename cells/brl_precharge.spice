* brl_precharge: BL and BLB to VDD while PCH_B is low
.subckt brl_precharge BL BLB PCH_B VDD
xpch_bl BL PCH_B VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xpch_blb BLB PCH_B VDD VDD sg13_lv_pmos w=1.5u l=0.13u
.ends brl_precharge
