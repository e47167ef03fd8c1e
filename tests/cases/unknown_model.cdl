* unknown_model: inverter whose NMOS uses a model the kit does not have
.subckt unknown_model A Y VDD VSS VDDA VBIAS
MN0 Y A VSS VSS nokit_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends unknown_model
