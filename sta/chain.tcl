# Chain netlist, drive, load and side inputs for a timed path
read_liberty $::env(LIBERTY_FILE)
read_verilog $::env(CHAIN_NETLIST)
link_design $::env(CHAIN_TOP)

# Clock the path from a virtual clock
create_clock -name virtual_clock -period 1000
set_input_delay 0 -clock virtual_clock [get_ports path_in]
set_output_delay 0 -clock virtual_clock [get_ports path_out]

# Drive and load, given in seconds and farads
set_input_transition [sta::time_sta_ui $::env(CHAIN_SLEW)] [get_ports path_in]
set_load [sta::capacitance_sta_ui $::env(CHAIN_LOAD)] [get_ports path_out]

# Turn default arcs off, so that each stage is timed by the conditional arc that the
# case analysis selects. OpenSTA 3.1.0 already drops a default arc once a when of its
# pin pair holds, and the switch keeps it so where no when holds.
set sta_cond_default_arcs_enabled 0

# Hold every side input
foreach case $::env(CHAIN_CASES) {
  lassign [split $case "="] port level
  set_case_analysis $level [get_ports $port]
}

# Disable every arc that case analysis turns off. OpenSTA 3.1.0 still merges the slews
# of such arcs (from a constant side input, or with a false when) into the stage
# output, which would put the slew of another arc on the path.
foreach cell [get_cells *] {
  foreach edge [concat {*}[get_timing_edges -of_objects $cell]] {
    if {[$edge is_disabled_constant]} {
      set_disable_timing $edge
    }
  }
}
