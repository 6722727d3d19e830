* $title
.include "$parameters"
.include "$netlist"
.param MC_MM_SWITCH=$mismatch
.option seed=$seed
.temp $temperature
.option reltol=$reltol chgtol=$chgtol trtol=$trtol

* supplies
$supplies

* every input a piecewise-linear source and every output a load, set by each run
$inputs
$loads

X1 $ports $cell

.control
set filetype=binary
set appendwrite
set num_threads=1
$runs
.endc
.end
