# ----------------------------------------------------------------------------
# edgestrike_tt_025C_1v80_worst_q=10f_late.tcl  late clock-to-q derate under a hit
# ----------------------------------------------------------------------------
# Made by edgestrike from its own ngspice runs. Run: make worst-q (flows/worst_q.tcl)
# method hash 22e4419445bccaf9ad9390dab7e91d54ffd1a8aa33472607b9dfe2a87237d2b9 (deck templates, search, criterion, worst and writer code)
# Charge 10 fC. Declared for edgestrike_tt_025C_1v80_worst_q=10f_rcx.lib (library edgestrike_tt_025C_1v80_worst_q=10f_rcx).
# Each factor is a struck delay over this library's table delay, so it
# holds for this library only. Both Q edges take the greater factor,
# because OpenSTA 3.1 selects a cell derate by the input edge of the arc.

# A lib cell that get_lib_cells does not find only draws a warning and
# would leave its delays as they are, so the file stops instead.
foreach edgestrike_cell edgestrike_tt_025C_1v80_worst_q=10f_rcx/sky130_fd_sc_hd__dfxtp_1 {
    if {![llength [get_lib_cells -quiet $edgestrike_cell]]} {
        error "lib cell $edgestrike_cell not found; read edgestrike_tt_025C_1v80_worst_q=10f_rcx.lib first"
    }
}

# sky130_fd_sc_hd__dfxtp_1 Q rise: setup rise at clock slew 10 ps, data slew 255 ps, t_skew 73.56 ps, p diffusion, ok, struck 398.74 ps over table 282.08 ps (1.413578)
# sky130_fd_sc_hd__dfxtp_1 Q fall: hold rise at clock slew 1000 ps, data slew 255 ps, t_skew -120.81 ps, n diffusion, ok, struck 765.95 ps over table 466.79 ps (1.640873)
set_timing_derate -late -cell_delay 1.6409 [get_lib_cells {edgestrike_tt_025C_1v80_worst_q=10f_rcx/sky130_fd_sc_hd__dfxtp_1}]
