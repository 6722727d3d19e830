"""Cell characterisation with process-dependent LVF sigma for sky130_fd_sc_hd."""
