* bl_tap: guard slice, ptap and ntap only
.subckt bl_tap VDD VSS VDDA VBIAS
.ends bl_tap
