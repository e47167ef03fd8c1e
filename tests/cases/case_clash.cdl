* case_clash: an internal PMOS node p1 beside the port P1, which SPICE reads as one net
.subckt case_clash P1 Y VDD VSS VDDA VBIAS
MP0 p1 P1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP1 Y P1 p1 VDD sg13_lv_pmos w=1.00u l=0.13u
MN0 Y P1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends case_clash
