* cla2: 2-bit carry-lookahead group, C1 = G0 | P0 & C0, C2 = G1 | P1 & (G0 | P0 & C0); X is !C1
* and Y is !C2, and Y has its own G0, P0 and C0 network, so C0 reaches C2 through two stages
.subckt cla2 G0 P0 G1 P1 C0 C1 C2 VDD VSS VDDA VBIAS
MN0 X G0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MN1 X C0 n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN2 n1 P0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP0 up1 P0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP1 up1 C0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MP2 X G0 up1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN3 C1 X VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MP3 C1 X VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MN4 Y G1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5 Y P1 n2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN6 n2 G0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN7 n2 C0 n3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN8 n3 P0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP4 up2 G1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MP5 Y P1 up2 VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
MP6 up3 G0 up2 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MP7 Y C0 up3 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MP8 Y P0 up3 VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
MN9 C2 Y VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MP9 C2 Y VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
.ends cla2
