* tff_nand: toggle flip-flop with transmission-gate latches, D = T xor Q from a NOR2 and an AOI21,
* a clocked NAND2 with reset in the master's feedback and a NAND2 with reset in the slave
.subckt tff_nand CLK T RESET_B Q Q_N VDD VSS VDDA VBIAS
* clock phases
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 cn CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 cp cn VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP1 cp cn VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* D = T xor Q: NOR2 then AOI21
MN2 nr T VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 nr Q VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 x1 T VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP3 nr Q x1 VDD sg13_lv_pmos w=1.00u l=0.13u
MN4 D T x2 VSS sg13_lv_nmos w=0.80u l=0.13u
MN5 x2 Q VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN6 D nr VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP4 x3 T VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP5 x3 Q VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP6 D nr x3 VDD sg13_lv_pmos w=1.20u l=0.13u
* master: transmission gate in, inverter forward, clocked NAND2 feedback with reset
MN7 D cn m1 VSS sg13_lv_nmos w=0.50u l=0.13u
MP7 D cp m1 VDD sg13_lv_pmos w=0.70u l=0.13u
MN8 m2 m1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP8 m2 m1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN9 m1 cp a1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN10 a1 m2 a2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN11 a2 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP9 m1 cn b1 VDD sg13_lv_pmos w=0.42u l=0.13u
MP10 b1 m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP11 b1 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* slave: transmission gate in, NAND2 forward with reset, clocked inverter feedback
MN12 m2 cp s1 VSS sg13_lv_nmos w=0.50u l=0.13u
MP12 m2 cn s1 VDD sg13_lv_pmos w=0.70u l=0.13u
MN13 s2 s1 a3 VSS sg13_lv_nmos w=0.64u l=0.13u
MN14 a3 RESET_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP13 s2 s1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP14 s2 RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN15 s1 cn a4 VSS sg13_lv_nmos w=0.42u l=0.13u
MN16 a4 s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP15 s1 cp b4 VDD sg13_lv_pmos w=0.42u l=0.13u
MP16 b4 s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* outputs
MN17 Q s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP17 Q s2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN18 Q_N Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP18 Q_N Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends tff_nand
