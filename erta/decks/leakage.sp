* ERTA leakage testbench: $cell at $corner, every input at a DC level
.lib $models/cornerMOSlv.lib $section
.temp $temperature
.option $options

$netlist
vvdd vdd 0 $vdd
vvss vss 0 0
$sources
xdut $ports $cell
$holds
.end
