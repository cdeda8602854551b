* ERTA check: $cell at $corner, $purpose
.lib $models/cornerMOSlv.lib $section
.temp $temperature
.option $options
$netlist
vvdd vdd 0 $vdd
vvss vss 0 0
$sides
$stimulus
xdut $ports $cell
.end
