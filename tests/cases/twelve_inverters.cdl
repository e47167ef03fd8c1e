* 12 inverters side by side, each on its own ports
.subckt twelve_inverters A0 Y0 A1 Y1 A2 Y2 A3 Y3 A4 Y4 A5 Y5 A6 Y6 A7 Y7 A8 Y8 A9 Y9 A10 Y10 A11 Y11 VDD VSS VDDA VBIAS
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
MN5 Y5 A5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 Y5 A5 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN6 Y6 A6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Y6 A6 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN7 Y7 A7 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP7 Y7 A7 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN8 Y8 A8 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP8 Y8 A8 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN9 Y9 A9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP9 Y9 A9 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN10 Y10 A10 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP10 Y10 A10 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN11 Y11 A11 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP11 Y11 A11 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends twelve_inverters
