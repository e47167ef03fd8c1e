* mux4: 4:1 multiplexer of two levels of clocked inverters, Y = D[S1 S0]; every 2:1 stage
* needs one enable order in the NMOS stacks and the other in the PMOS stacks
.subckt mux4 D0 D1 D2 D3 S0 S1 Y VDD VSS VDDA VBIAS
MN0 s0n S0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 s0n S0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN1 s1n S1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP1 s1n S1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN2 m0 s0n a0 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3 a0 D0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP2 b0 D0 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP3 m0 S0 b0 VDD sg13_lv_pmos w=1.20u l=0.13u
MN4 m0 S0 a1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN5 a1 D1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP4 b1 D1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP5 m0 s0n b1 VDD sg13_lv_pmos w=1.20u l=0.13u
MN6 m1 s0n a2 VSS sg13_lv_nmos w=0.80u l=0.13u
MN7 a2 D2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP6 b2 D2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP7 m1 S0 b2 VDD sg13_lv_pmos w=1.20u l=0.13u
MN8 m1 S0 a3 VSS sg13_lv_nmos w=0.80u l=0.13u
MN9 a3 D3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP8 b3 D3 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP9 m1 s0n b3 VDD sg13_lv_pmos w=1.20u l=0.13u
MN10 Y s1n a4 VSS sg13_lv_nmos w=0.80u l=0.13u
MN11 a4 m0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP10 b4 m0 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP11 Y S1 b4 VDD sg13_lv_pmos w=1.20u l=0.13u
MN12 Y S1 a5 VSS sg13_lv_nmos w=0.80u l=0.13u
MN13 a5 m1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP12 b5 m1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP13 Y s1n b5 VDD sg13_lv_pmos w=1.20u l=0.13u
.ends mux4
