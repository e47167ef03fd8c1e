* missing_ends: an inverter whose .ends line is missing
.subckt missing_ends A Y VDD VSS VDDA VBIAS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.45u l=0.13u
