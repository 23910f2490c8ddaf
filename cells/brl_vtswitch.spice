* brl_vtswitch: BL and BLB to VT while TPCH is high, each with a dummy on TPCH_B
.subckt brl_vtswitch BL BLB VT TPCH TPCH_B VSS
xsw_bl BL TPCH VT VSS sg13_lv_nmos w=0.35u l=0.13u
xdum_bl BL TPCH_B BL VSS sg13_lv_nmos w=0.15u l=0.13u
xsw_blb BLB TPCH VT VSS sg13_lv_nmos w=0.35u l=0.13u
xdum_blb BLB TPCH_B BLB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends brl_vtswitch
