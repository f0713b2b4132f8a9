# ----------------------------------------------------------------------------
# derate_warns.tcl  derate above 2.0 without its warning held off
# ----------------------------------------------------------------------------
set_timing_derate -late -cell_delay 2.5000 [get_lib_cells {derate_case_worst_q=10f/sky130_fd_sc_hd__dfxtp_1}]
