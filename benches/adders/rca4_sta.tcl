# sta passes no arguments to its script, so the Liberty and the netlist come from the environment
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design rca4

# CONSTRAINTS
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]

# PATHS
foreach endpoint {CO S[3]} {
    foreach edge {rise fall} {
        puts "path CI $endpoint $edge"
        report_checks -unconstrained -from [get_ports CI] -${edge}_to [get_ports $endpoint] \
            -format full -fields {slew cap} -digits 4
    }
}
