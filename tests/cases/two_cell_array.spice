* two cells and a tap: a hand-written case for the netlist readers
.subckt cell BL WL VDDC VSS
xpg BL WL q VSS sg13_lv_nmos w=0.40u l=0.13u
xpu q WL VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u
.ends cell
.subckt tap VDDC VSS
.ends tap
.subckt top BL[0] BL[1] WL[0]
+ VDDC VSS
xr0c0 BL[0] WL[0] VDDC VSS cell
xr0c1 BL[1] WL[0]
+ VDDC VSS cell
xr0c2 VDDC VSS tap
.ends top
