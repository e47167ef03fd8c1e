# OpenSTA against the Liberty's minimum period of bl_tcnt_1: LIBERTY and PERIOD (ns) from the
# environment, the verdict on the clock pin in the report.
read_liberty $::env(LIBERTY)
read_verilog [file join [file dirname [info script]] min_period_top.v]
link_design min_period_top
create_clock -name clk -period $::env(PERIOD) [get_ports CLK]
report_check_types -min_period -verbose
