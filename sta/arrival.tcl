# arrival at one output for one input edge, the other inputs held by case analysis or timed; the
# chain and three-state path gates set the environment
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]
foreach {net load} $::env(NET_LOADS) {
    set_load $load [get_nets $net]
}
foreach {pin level} $::env(CASES) {
    set_case_analysis $level [get_ports $pin]
}
report_checks -$::env(EDGE)_from [get_ports $::env(FROM)] -to [get_ports $::env(TO)] -unconstrained -digits 6
