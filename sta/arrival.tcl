# arrival at one output for one input edge, the other inputs held by case analysis; the chain
# path delay gate sets the environment
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]
foreach {pin level} $::env(CASES) {
    set_case_analysis $level [get_ports $pin]
}
report_checks -$::env(EDGE)_from [get_ports $::env(FROM)] -to [get_ports $::env(TO)] -unconstrained -digits 6
