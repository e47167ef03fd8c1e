* inv_wide_pmos: inverter whose PMOS is wider than the PMOS row
.subckt inv_wide_pmos A Y VDD VSS VDDA VBIAS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_WIDE Y A VDD VDD sg13_lv_pmos w=1.6u l=0.13u
.ends inv_wide_pmos
