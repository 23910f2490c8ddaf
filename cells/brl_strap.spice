* brl_strap: row tap, substrate ties to VSS and an n-well tie to VDDC; BL and BLB pass through
.subckt brl_strap BL BLB VDDC VSS
.ends brl_strap
