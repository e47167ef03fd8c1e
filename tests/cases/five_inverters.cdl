* 5 inverters side by side, each on its own ports
.subckt five_inverters A0 Y0 A1 Y1 A2 Y2 A3 Y3 A4 Y4 VDD VSS VDDA VBIAS
MN0 Y0 A0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y0 A0 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN1 Y1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y1 A1 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN2 Y2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y2 A2 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN3 Y3 A3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Y3 A3 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN4 Y4 A4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 Y4 A4 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends five_inverters
