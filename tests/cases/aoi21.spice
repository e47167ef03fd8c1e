* AND-OR-invert, Y = !((A1 & A2) | B1), B1 switching in three held states
.subckt aoi21 A1 A2 B1 Y VDD VSS
XP1 n1 A1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XP2 n1 A2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XP3 Y B1 n1 VDD sg13_lv_pmos w=1.0u l=0.13u
XN1 Y A1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
XN2 n2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN3 Y B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends aoi21
