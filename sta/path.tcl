# Timed path
source [file join [file dirname [info script]] chain.tcl]

# Print the arrival of each input edge in seconds
foreach edge {rise fall} {
  foreach delay_type {max min} {
    foreach end [find_timing_paths -${edge}_from [get_ports path_in] -to [get_ports path_out] \
                   -path_delay $delay_type] {
      puts [format "path %s %s %.9e" $edge $delay_type [$end data_arrival_time]]
    }
  }
}
