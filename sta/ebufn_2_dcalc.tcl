# sta passes no arguments to its command file, so the library and the points come from the
# environment. REJOULE_POINTS is a flat list of input transition (ns) and external load (pF).
read_liberty $env(REJOULE_LIBRARY)
read_verilog [file join [file dirname [info script]] ebufn_2.v]
link_design ebufn_2

foreach {slew load} $env(REJOULE_POINTS) {
  set_input_transition $slew [get_ports {A TE_B}]
  set_load $load [get_ports Z]
  puts "rejoule point $slew $load"
  report_dcalc -from dut/A -to dut/Z -digits 6
  report_dcalc -from dut/TE_B -to dut/Z -digits 6
}
puts "rejoule done"
