* undriven_gate: the second inverter's input n1 is on gates only, and nothing drives it
.subckt undriven_gate A Y VDD VSS VDDA VBIAS
MN0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Z A VDD VDD sg13_lv_pmos w=1.45u l=0.13u
MN1 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y n1 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends undriven_gate
