* ERTA check: device $device of $cell alone at $corner, gate at $gate V and drain at $drain V
.lib $models/cornerMOSlv.lib $section
.temp $temperature
.option $options
vdrain drain 0 $drain
vgate gate 0 $gate
$device drain gate 0 0 $model $parameters
.end
