* ERTA check: $model alone at $corner with delvto of 0 and +-$shift V, gate and drain on
.lib $models/cornerMOSlv.lib $section
.temp $temperature
.option $options
.include "$wrappers"
vrail rail 0 $vdd
$devices
.end
