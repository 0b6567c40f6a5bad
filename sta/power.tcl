# report_power of a mapped netlist with every net's activity from a VCD; the chain and flop
# energy gates set the environment
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_input_transition $::env(SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]
foreach {net load} $::env(NET_LOADS) {
    set_load $load [get_nets $net]
}
if {$::env(CLOCK) ne ""} {
    create_clock -name clk -period $::env(PERIOD) [get_ports $::env(CLOCK)]
} else {
    create_clock -name virtual -period $::env(PERIOD)
}
read_vcd -scope $::env(TOP) $::env(VCD)
report_activity_annotation -report_unannotated
report_power -digits 6
report_power -instances [get_cells *] -digits 6
