* $title
.include "$models"
.include "$netlist"
.param MC_MM_SWITCH=$mismatch
.option seed=$seed
.temp $temperature
.option reltol=$reltol chgtol=$chgtol trtol=$trtol

* supplies
$supplies

* stimulus and load
$inputs
Cload $output 0 $load0

X1 $ports $cell

.control
set filetype=binary
set appendwrite
set num_threads=1
$runs
.endc
.end
