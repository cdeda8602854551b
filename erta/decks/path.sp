* ERTA path testbench: $chain chain at $corner, $stages stages into $ending
.lib $models/cornerMOSlv.lib $section
.temp $temperature
.option $options

$includes

vvdd vdd 0 $vdd
vvss vss 0 0
vin $input 0 pwl($pwl)

$instances

.control
set num_threads=1
tran $step $stop 0 $step
$measures
echo erta_done
quit
.endc
.end
