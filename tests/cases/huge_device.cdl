* huge_device: an inverter with a 500 um NMOS, far more fingers than a device window holds
.subckt huge_device A Y VDD VSS VDDA VBIAS
MN0 Y A VSS VSS sg13_lv_nmos w=500u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends huge_device
