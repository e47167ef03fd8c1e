* bl_tcnt_1: counter bit, toggle flip-flop with asynchronous clear, Q(next) = T ^ Q on the rising CLK
* edge, RESET_B low gives Q = 0 and Q_N = 1
.subckt bl_tcnt_1 T CLK RESET_B Q Q_N VDD VSS VDDA VBIAS
* clock phases
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 cn CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 cp cn VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 cp cn VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
* D = T xor Q: NOR2 then AOI21
MN2 nr T VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 nr s2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP2 x1 T VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP3 nr s2 x1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN4 D T x2 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN5 x2 s2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN6 D nr VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP4 x3 T VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP5 x3 s2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP6 D nr x3 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* master: transmission gate in, inverter forward, clocked NAND2 feedback with reset
MN7 D cn m1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP7 D cp m1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN8 m2 m1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP8 m2 m1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN9 m1 cp a1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN10 a1 m2 a2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN11 a2 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP9 m1 cn b1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP10 b1 m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP11 b1 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* slave: transmission gate in, NAND2 forward with reset, clocked inverter feedback
MN12 m2 cp s1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP12 m2 cn s1 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN13 s2 s1 a3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN14 a3 RESET_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP13 s2 s1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MP14 s2 RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN15 s1 cn a4 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN16 a4 s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP15 s1 cp b4 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MP16 b4 s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
* outputs, both from s2, which the reset holds high in either clock phase; s1 follows the master
* for a moment at each clock rise under reset
MN17 Q s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP17 Q s2 VDD VDD sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
MN19 y s2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP19 y s2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MN18 Q_N y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP18 Q_N y VDD VDD sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
.ends bl_tcnt_1
