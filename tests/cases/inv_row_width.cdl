* inv_row_width: inverter with both devices exactly as wide as their rows
.subckt inv_row_width A Y VDD VSS VDDA VBIAS
MN0 Y A VSS VSS sg13_lv_nmos w=1.3u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
.ends inv_row_width
