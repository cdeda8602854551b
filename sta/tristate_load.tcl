# Delay of one three-state cell from its data pin to its output at each output load, read by erta.checks.opensta.
# Paths, pins, enabled level, slew and loads come from the environment, in library units. A marker line goes
# before each report so that a report that is missing shows.

read_liberty $::env(ERTA_LIBERTY)
read_verilog $::env(ERTA_NETLIST)
link_design erta_tristate_load

# Driver enabled
set_case_analysis $::env(ERTA_ENABLED) [get_ports enable]
set_input_transition $::env(ERTA_SLEW) [get_ports data]

foreach load $::env(ERTA_LOADS) {
  set_load $load [get_ports out]
  puts "erta section load $load"
  report_dcalc -from [get_pins dut/$::env(ERTA_DATA)] -to [get_pins dut/$::env(ERTA_OUTPUT)] -digits 6
}
puts "erta end"
