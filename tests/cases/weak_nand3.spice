* NAND3 with a minimum-width NMOS stack, slow to settle at a large load
.subckt weak_nand3 A B C Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP3 Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN1 Y A n1 VSS sg13_lv_nmos w=0.15u l=0.13u
XN2 n1 B n2 VSS sg13_lv_nmos w=0.15u l=0.13u
XN3 n2 C VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends weak_nand3
