* $title
.include "$parameters"
.include "$wrappers"
.param MC_MM_SWITCH=0
.temp $temperature

* supply for the pfet sources and bodies
Vdd vdd 0 $vdd

* one device a size and bias, with its own drain and gate sources
$devices

.control
set filetype=binary
set num_threads=1
op
write out.raw $saves
.endc
.end
