* ERTA check: $cell at $corner, drain current of $device while $pin releases $output
.lib $models/cornerMOSlv.lib $section
.temp $temperature
.option $options
.include $netlist
vvdd vdd 0 $vdd
vvss vss 0 0
$sides
vin in 0 pwl($pwl)
xdut $ports $cell
cload out 0 $load
rpull out $rail $pull
.end
