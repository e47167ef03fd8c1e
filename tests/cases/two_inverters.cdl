* two_inverters: buffer of two inverters in series through the internal net mid
.subckt two_inverters A Y VDD VSS VDDA VBIAS
MN0 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 mid A VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN1 Y mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y mid VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends two_inverters
