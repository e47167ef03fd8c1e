* cla_group: 4-bit carry-lookahead group of AOI and OAI stages, at most three devices in series;
* C1 to C4 from G0..G3, P0..P3 and CI, with the group's G and P
.subckt cla_group G0 G1 G2 G3 P0 P1 P2 P3 CI C1 C2 C3 C4 G P VDD VSS VDDA VBIAS
* first stage
MN0 c1n G0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN1 c1n P0 s1_n VSS sg13_lv_nmos w=0.80u l=0.13u
MN2 s1_n CI VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP0 s1_p P0 VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP1 s1_p CI VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP2 c1n G0 s1_p VDD sg13_lv_pmos w=1.40u l=0.13u
MN3 g10n G1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN4 g10n P1 s2_n VSS sg13_lv_nmos w=0.80u l=0.13u
MN5 s2_n G0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP3 s2_p P1 VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP4 s2_p G0 VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP5 g10n G1 s2_p VDD sg13_lv_pmos w=1.40u l=0.13u
MN6 p10n P1 s3_n VSS sg13_lv_nmos w=0.80u l=0.13u
MN7 s3_n P0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP6 p10n P1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP7 p10n P0 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN8 g32n G3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN9 g32n P3 s4_n VSS sg13_lv_nmos w=0.80u l=0.13u
MN10 s4_n G2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP8 s4_p P3 VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP9 s4_p G2 VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP10 g32n G3 s4_p VDD sg13_lv_pmos w=1.40u l=0.13u
MN11 p32n P3 s5_n VSS sg13_lv_nmos w=0.80u l=0.13u
MN12 s5_n P2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP11 p32n P3 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP12 p32n P2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* group outputs and C1
MN13 C1 c1n VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP13 C1 c1n VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN14 G g32n s6_n VSS sg13_lv_nmos w=0.80u l=0.13u
MN15 s6_n p32n VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN16 s6_n g10n VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP14 G g32n VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP15 s6_p p32n VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP16 G g10n s6_p VDD sg13_lv_pmos w=1.40u l=0.13u
MN17 P p32n VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN18 P p10n VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP17 s7_p p32n VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP18 P p10n s7_p VDD sg13_lv_pmos w=1.40u l=0.13u
* carries C2 to C4, each from the carry two below
MN19 c2n G1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN20 c2n P1 s8_n1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN21 s8_n1 G0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN22 c2n P1 s8_n2 VSS sg13_lv_nmos w=1.00u l=0.13u
MN23 s8_n2 P0 s8_n3 VSS sg13_lv_nmos w=1.00u l=0.13u
MN24 s8_n3 CI VSS VSS sg13_lv_nmos w=1.00u l=0.13u
MP19 s8_q1 P1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MP20 s8_q1 P0 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MP21 s8_q1 CI VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MP22 s8_q2 G1 s8_q1 VDD sg13_lv_pmos w=1.50u l=0.13u
MP23 c2n P1 s8_q2 VDD sg13_lv_pmos w=1.50u l=0.13u
MP24 c2n G0 s8_q2 VDD sg13_lv_pmos w=1.50u l=0.13u
MN25 C2 c2n VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP25 C2 c2n VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN26 c3n G2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN27 c3n P2 s9_n1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN28 s9_n1 G1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN29 c3n P2 s9_n2 VSS sg13_lv_nmos w=1.00u l=0.13u
MN30 s9_n2 P1 s9_n3 VSS sg13_lv_nmos w=1.00u l=0.13u
MN31 s9_n3 C1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
MP26 s9_q1 P2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MP27 s9_q1 P1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MP28 s9_q1 C1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MP29 s9_q2 G2 s9_q1 VDD sg13_lv_pmos w=1.50u l=0.13u
MP30 c3n P2 s9_q2 VDD sg13_lv_pmos w=1.50u l=0.13u
MP31 c3n G1 s9_q2 VDD sg13_lv_pmos w=1.50u l=0.13u
MN32 C3 c3n VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP32 C3 c3n VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN33 c4n G3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN34 c4n P3 s10_n1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN35 s10_n1 G2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN36 c4n P3 s10_n2 VSS sg13_lv_nmos w=1.00u l=0.13u
MN37 s10_n2 P2 s10_n3 VSS sg13_lv_nmos w=1.00u l=0.13u
MN38 s10_n3 C2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
MP33 s10_q1 P3 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MP34 s10_q1 P2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MP35 s10_q1 C2 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
MP36 s10_q2 G3 s10_q1 VDD sg13_lv_pmos w=1.50u l=0.13u
MP37 c4n P3 s10_q2 VDD sg13_lv_pmos w=1.50u l=0.13u
MP38 c4n G2 s10_q2 VDD sg13_lv_pmos w=1.50u l=0.13u
MN39 C4 c4n VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP39 C4 c4n VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ends cla_group
