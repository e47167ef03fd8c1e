* bl_fa_1: mirror full adder slice, S = A ^ B ^ CI, CO = maj(A, B, CI)
.subckt bl_fa_1 A B CI S CO VDD VSS VDDA VBIAS
MN0 n1 A VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=2 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=2 m=1
MN2 X CI n1 VSS sg13_lv_nmos w=1.60u l=0.13u ng=2 m=1
MN3 n2 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN4 X B n2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=2 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=2 m=1
MP2 X CI p1 VDD sg13_lv_pmos w=3.00u l=0.13u ng=2 m=1
MP3 p2 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP4 X B p2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN5 CO X VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=2 m=1
MP5 CO X VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=2 m=1
MN6 n3 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN7 n3 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN8 n3 CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN9 Z X n3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN10 n4 A VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MN11 n5 B n4 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MN12 Z CI n5 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MP6 p3 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP7 p3 B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP8 p3 CI VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP9 Z X p3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MP10 p4 A VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MP11 p5 B p4 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MP12 Z CI p5 VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MN13 S Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP13 S Z VDD VDD sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
.ends bl_fa_1
