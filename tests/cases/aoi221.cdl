* aoi221: Y = !(A1 A2 + B1 B2 + C), a dual series-parallel gate whose two networks have one
* Euler trail each but no common gate order
.subckt aoi221 A1 A2 B1 B2 C Y VDD VSS VDDA VBIAS
MN0 Y A1 n1 VSS sg13_lv_nmos w=0.80u l=0.13u
MN1 n1 A2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN2 Y B1 n2 VSS sg13_lv_nmos w=0.80u l=0.13u
MN3 n2 B2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
MN4 Y C VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP0 p1 A1 VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP1 p1 A2 VDD VDD sg13_lv_pmos w=1.40u l=0.13u
MP2 p2 B1 p1 VDD sg13_lv_pmos w=1.40u l=0.13u
MP3 p2 B2 p1 VDD sg13_lv_pmos w=1.40u l=0.13u
MP4 Y C p2 VDD sg13_lv_pmos w=1.40u l=0.13u
.ends aoi221
