# Input-to-bus delay of one ERTA chain, for a rising and a falling input (run by erta/paths.py)

foreach name {ERTA_LIBERTY ERTA_VERILOG ERTA_TOP ERTA_INPUT ERTA_OUTPUT ERTA_SLEW ERTA_DIGITS} {
  if {![info exists ::env($name)]} {
    puts "Error: erta path: $name is not set"
    exit 1
  }
}
set input $::env(ERTA_INPUT)
set output $::env(ERTA_OUTPUT)

read_liberty $::env(ERTA_LIBERTY)
read_verilog $::env(ERTA_VERILOG)
link_design $::env(ERTA_TOP)

# Side inputs are constants in the netlist. Default arcs (no when) stay on, so a
# stage with several side states is timed by the worse of its own state's arc and
# the slowest state. OpenSTA 3.1.0 counts every arc without when as a default arc
# once its cell has any when arc (o21ai A1 to Y among them), so turning them off
# with sta_cond_default_arcs_enabled loses the path. Note also that arcs whose when
# the constants make false still set slews in OpenSTA's delay calculation.

set_input_transition $::env(ERTA_SLEW) [get_ports $input]
set_load 0 [get_ports $output]

foreach {edge from} {rise -rise_from fall -fall_from} {
  puts "erta path $edge begin"
  report_checks $from [get_ports $input] -to [get_ports $output] -unconstrained \
    -path_delay max -format full -fields {cap slew input_pins} -digits $::env(ERTA_DIGITS)
  puts "erta path $edge end"
}
exit 0
