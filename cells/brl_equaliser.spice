* brl_equaliser: BL to BLB while PCH_B is low
.subckt brl_equaliser BL BLB PCH_B VDD
xeq BL PCH_B BLB VDD sg13_lv_pmos w=1.0u l=0.13u
.ends brl_equaliser
