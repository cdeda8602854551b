# Input-to-output delay of one ERTA chain, for a rising and a falling input (run by erta/paths.py)

foreach name {ERTA_LIBERTY ERTA_VERILOG ERTA_TOP ERTA_INPUT ERTA_OUTPUT ERTA_SLEW ERTA_LOAD ERTA_CASES ERTA_DIGITS} {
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

# Side inputs are ports of their own, held by case analysis as a design would be
# constrained. Default arcs (no when) stay on, so a stage with several side states
# is timed by the worse of its own state's arc and the slowest state. OpenSTA 3.1.0
# counts every arc without when as a default arc once its cell has any when arc
# (o21ai A1 to Y among them), so turning them off with sta_cond_default_arcs_enabled
# loses the path.
#
# Note that OpenSTA 3.1.0 still merges into an output the slew of every arc from a
# pin held by case analysis, which it does not for a constant in the netlist. The
# three_state_disable arcs of an enabled three-state stage (TE_B to Z) and the A1
# and A2 arcs of an o21ai timed through B1 reach the path this way. Arcs whose when
# the side levels make false still set slews as well.
if {[llength $::env(ERTA_CASES)] % 2 != 0} {
  puts "Error: erta path: ERTA_CASES is not a list of port and level pairs"
  exit 1
}
foreach {port level} $::env(ERTA_CASES) {
  if {[llength [get_ports -quiet $port]] != 1} {
    puts "Error: erta path: no side port $port"
    exit 1
  }
  set_case_analysis $level [get_ports $port]
}

set_input_transition $::env(ERTA_SLEW) [get_ports $input]
set_load $::env(ERTA_LOAD) [get_ports $output]

foreach {edge from} {rise -rise_from fall -fall_from} {
  puts "erta path $edge begin"
  report_checks $from [get_ports $input] -to [get_ports $output] -unconstrained \
    -path_delay max -format full -fields {cap slew input_pins} -digits $::env(ERTA_DIGITS)
  puts "erta path $edge end"
}
exit 0
