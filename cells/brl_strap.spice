* brl_strap: row tap, substrate tie to VSS and n-well tie to VDDC; WL passes through
.subckt brl_strap VDDC VSS WL
.ends brl_strap
