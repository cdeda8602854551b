* ERTA check: $cell at $place, $enable releases $output ($edge), slew $slew, load $load
.lib $models/cornerMOSlv.lib $section
.temp $temperature
.option $options
.include $netlist
vvdd vdd 0 $vdd
vvss vss 0 0
vdata data 0 $data
venable enable 0 pwl($ramp)
xfirst $first $cell
cload out 0 $load
vpullon pullon 0 pwl($switch)
bpull out 0 i=v(pullon)*(v(out)-$rail)/$ohms
xsecond $second $cell
vhold held 0 $rail
.end
