* tff_reset: master-slave toggle flip-flop with transmission gates, a local clock pair and an
* active-low reset; D = !(T s2 + tn s1) takes the slave latch nodes, and the slave holds through
* a clocked NAND whose reset pull-up bypasses the clock device
.subckt tff_reset T CLK RESET_B Q Q_N VDD VSS VDDA VBIAS
MN0 clkn CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 clkn CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN1 clkp clkn VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP1 clkp clkn VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN2 tn T VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 tn T VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN3 D T x1 VSS sg13_lv_nmos w=0.70u l=0.13u
MN4 x1 s2 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MN5 D tn x2 VSS sg13_lv_nmos w=0.70u l=0.13u
MN6 x2 s1 VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP3 y1 T VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP4 y1 s2 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MP5 D tn y1 VDD sg13_lv_pmos w=1.20u l=0.13u
MP6 D s1 y1 VDD sg13_lv_pmos w=1.20u l=0.13u
MN7 m1 clkn D VSS sg13_lv_nmos w=0.50u l=0.13u
MP7 m1 clkp D VDD sg13_lv_pmos w=0.80u l=0.13u
MN8 m2 m1 x3 VSS sg13_lv_nmos w=0.70u l=0.13u
MN9 x3 RESET_B VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP8 m2 m1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP9 m2 RESET_B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN10 m1 clkp x4 VSS sg13_lv_nmos w=0.50u l=0.13u
MN11 x4 m2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP10 m1 clkn y2 VDD sg13_lv_pmos w=0.80u l=0.13u
MP11 y2 m2 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN12 s1 clkp m2 VSS sg13_lv_nmos w=0.50u l=0.13u
MP12 s1 clkn m2 VDD sg13_lv_pmos w=0.80u l=0.13u
MN13 s2 s1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP13 s2 s1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN14 s1 clkn x5 VSS sg13_lv_nmos w=0.70u l=0.13u
MN15 x5 s2 x6 VSS sg13_lv_nmos w=0.70u l=0.13u
MN16 x6 RESET_B VSS VSS sg13_lv_nmos w=0.70u l=0.13u
MP14 y3 s2 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP16 s1 clkp y3 VDD sg13_lv_pmos w=0.80u l=0.13u
MP15 s1 RESET_B VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN17 Q s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP17 Q s1 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN18 Q_N s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP18 Q_N s2 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends tff_reset
