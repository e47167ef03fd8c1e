* garbled_line: an inverter whose NMOS card lost its terminals
.subckt garbled_line A Y VDD VSS VDDA VBIAS
MN0 Y A sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends garbled_line
