* nand2_2_chain: ten NAND2 of drive 2 in a chain, Y = B9 nand (B8 nand (... (B0 nand A))); each
* transistor is a pair of parallel devices, so every gate ends on its rails in both rows
.subckt nand2_2_chain A B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 Y VDD VSS VDDA VBIAS
MN0 y0 A s0 VSS sg13_lv_nmos w=0.80u l=0.13u
MN1 s0 B0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN2 y0 A s0 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3 s0 B0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP0 y0 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP1 y0 B0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP2 y0 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP3 y0 B0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN4 y1 y0 s1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN5 s1 B1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN6 y1 y0 s1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN7 s1 B1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP4 y1 y0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP5 y1 B1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP6 y1 y0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP7 y1 B1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN8 y2 y1 s2 VSS sg13_lv_nmos w=0.80u l=0.13u
MN9 s2 B2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN10 y2 y1 s2 VSS sg13_lv_nmos w=0.80u l=0.13u
MN11 s2 B2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP8 y2 y1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP9 y2 B2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP10 y2 y1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP11 y2 B2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN12 y3 y2 s3 VSS sg13_lv_nmos w=0.80u l=0.13u
MN13 s3 B3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN14 y3 y2 s3 VSS sg13_lv_nmos w=0.80u l=0.13u
MN15 s3 B3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP12 y3 y2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP13 y3 B3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP14 y3 y2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP15 y3 B3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN16 y4 y3 s4 VSS sg13_lv_nmos w=0.80u l=0.13u
MN17 s4 B4 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN18 y4 y3 s4 VSS sg13_lv_nmos w=0.80u l=0.13u
MN19 s4 B4 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP16 y4 y3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP17 y4 B4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP18 y4 y3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP19 y4 B4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN20 y5 y4 s5 VSS sg13_lv_nmos w=0.80u l=0.13u
MN21 s5 B5 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN22 y5 y4 s5 VSS sg13_lv_nmos w=0.80u l=0.13u
MN23 s5 B5 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP20 y5 y4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP21 y5 B5 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP22 y5 y4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP23 y5 B5 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN24 y6 y5 s6 VSS sg13_lv_nmos w=0.80u l=0.13u
MN25 s6 B6 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN26 y6 y5 s6 VSS sg13_lv_nmos w=0.80u l=0.13u
MN27 s6 B6 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP24 y6 y5 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP25 y6 B6 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP26 y6 y5 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP27 y6 B6 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN28 y7 y6 s7 VSS sg13_lv_nmos w=0.80u l=0.13u
MN29 s7 B7 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN30 y7 y6 s7 VSS sg13_lv_nmos w=0.80u l=0.13u
MN31 s7 B7 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP28 y7 y6 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP29 y7 B7 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP30 y7 y6 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP31 y7 B7 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN32 y8 y7 s8 VSS sg13_lv_nmos w=0.80u l=0.13u
MN33 s8 B8 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN34 y8 y7 s8 VSS sg13_lv_nmos w=0.80u l=0.13u
MN35 s8 B8 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP32 y8 y7 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP33 y8 B8 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP34 y8 y7 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP35 y8 B8 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MN36 Y y8 s9 VSS sg13_lv_nmos w=0.80u l=0.13u
MN37 s9 B9 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN38 Y y8 s9 VSS sg13_lv_nmos w=0.80u l=0.13u
MN39 s9 B9 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MP36 Y y8 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP37 Y B9 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP38 Y y8 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP39 Y B9 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
.ends nand2_2_chain
