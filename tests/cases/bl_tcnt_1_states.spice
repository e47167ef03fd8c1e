* A two-device stand-in of bl_tcnt_1, for the settled-state tests: its nets only are read.
.subckt bl_tcnt_1 T CLK RESET_B Q Q_N VDD VSS VDDA VBIAS
X0 s2 s1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X1 Q s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends bl_tcnt_1
