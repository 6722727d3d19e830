* $title
.include "$models"
.include "$netlist"
.param MC_MM_SWITCH=0
.temp $temperature

* supplies
$supplies

* inputs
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
