* ERTA arc testbench: $cell at $corner, $pin switching with $side
.lib $models/cornerMOSlv.lib $section
.temp $temperature
.option $options

$netlist
vvdd vdd 0 $vdd
vvss vss 0 0
$sides
vin in 0 pwl(0 0 1n 0 2n $vdd)
xdut $ports $cell
$load
$extra
.end
