lassign $argv liberty netlist report
set here [file dirname [info script]]

# SYNTHESIS
yosys read_liberty -lib $liberty
yosys read_verilog $here/rca4.v
yosys hierarchy -check -top rca4
yosys synth -flatten -top rca4

# MAPPING
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys check -assert

# REPORT AND NETLIST
yosys tee -q -o $report stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
