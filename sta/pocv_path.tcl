# Timed path with LVF sigma
set sta_pocv_mode normal
source [file join [file dirname [info script]] chain.tcl]

# Print each stage's sigma and the path's, in seconds. OpenSTA 3.1.0 reports the
# sigma of every stage under -fields variation but not the path's, so the path sigma
# is their root sum of squares, as its normal mode adds them. Its arrival is the mean
# plus the POCV quantile times that sigma.
foreach edge {rise fall} {
  sta::redirect_string_begin
  report_checks -${edge}_from [get_ports path_in] -to [get_ports path_out] -path_delay max \
    -fields {variation} -digits 6
  set report [sta::redirect_string_end]
  set variance 0.0
  set stages 0
  foreach line [split $report "\n"] {
    if {[regexp {^\s*([-0-9.eE+]+)\s+sigma\s*$} $line -> value]} {
      set seconds [sta::time_ui_sta $value]
      puts [format "stage %s %d sigma %.9e" $edge [incr stages] $seconds]
      set variance [expr {$variance + $seconds * $seconds}]
    }
  }
  set end [lindex [find_timing_paths -${edge}_from [get_ports path_in] -to [get_ports path_out] \
                     -path_delay max] 0]
  puts [format "path %s arrival %.9e sigma %.9e quantile %g" $edge [$end data_arrival_time] \
          [expr {sqrt($variance)}] [sta::pocv_quantile]]
}
