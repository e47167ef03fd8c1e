* floating_drain: an inverter with a third device whose drain n2 goes nowhere else
.subckt floating_drain A Y VDD VSS VDDA VBIAS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN1 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends floating_drain
