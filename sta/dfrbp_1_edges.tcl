# every timing edge of the written dfrbp_1 from its clock and its reset, as OpenSTA links them
read_liberty $env(REJOULE_LIBRARY)
read_verilog [file join [file dirname [info script]] dfrbp_1.v]
link_design dfrbp_1

# OpenSTA leaves clear and preset arcs out of timing unless asked
set sta_preset_clear_arcs_enabled 1

foreach from {CLK RESET_B} {
  foreach to {Q Q_N} {
    puts "rejoule edges $from $to"
    report_edges -from dut/$from -to dut/$to
  }
}
puts "rejoule done"
