# Delay of sg13g2_ebufn_2 from A to Z at each output load, read by erta.checks.opensta.
# Paths, slew and loads come from the environment in library units. A marker line goes before each
# report so that a report that is missing shows.

read_liberty $::env(ERTA_LIBERTY)
read_verilog $::env(ERTA_NETLIST)
link_design erta_ebufn_load

# Driver enabled
set_case_analysis 0 [get_ports te_b]
set_input_transition $::env(ERTA_SLEW) [get_ports a]

foreach load $::env(ERTA_LOADS) {
  set_load $load [get_ports z]
  puts "erta section load $load"
  report_dcalc -from [get_pins dut/A] -to [get_pins dut/Z] -digits 6
}
puts "erta end"
