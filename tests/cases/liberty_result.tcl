# ----------------------------------------------------------------------------
# liberty_result.tcl  hand-made dfxtp_1 result in SI units
# ----------------------------------------------------------------------------
cell      sky130_fd_sc_hd__dfxtp_1
kind      plain
criterion {setup and hold are the least data-to-clock and clock-to-data times whose CLK-to-Q delay is at most 1.1 times the delay with D settled 2 ns from the edge}
run       {tests/liberty.test}
pins {
    CLK {capacitance 1.8125e-15 rise_capacitance 1.8750e-15 fall_capacitance 1.7500e-15}
    D   {capacitance 1.6875e-15 rise_capacitance 1.6250e-15 fall_capacitance 1.7500e-15}
}
delay {
    CLK {
        Q {
            sense           non_unate
            type            rising_edge
            index_1         {1.0e-11 5.0e-10 1.5e-9}
            index_2         {5.0e-16 1.0e-14}
            cell_rise       {{3.01e-10 3.52e-10} {3.33e-10 3.87e-10} {3.91e-10 4.48e-10}}
            cell_fall       {{2.74e-10 3.12e-10} {3.05e-10 3.46e-10} {3.62e-10 4.07e-10}}
            rise_transition {{3.1e-11 9.4e-11} {3.3e-11 9.6e-11} {3.6e-11 9.9e-11}}
            fall_transition {{2.8e-11 6.9e-11} {2.9e-11 7.1e-11} {3.2e-11 7.4e-11}}
        }
    }
}
constraint {
    D {
        setup_rising {
            related         CLK
            index_1         {1.0e-11 5.0e-10}
            index_2         {1.0e-11 5.0e-10 1.5e-9}
            rise_constraint {{6.1e-11 1.12e-10 2.23e-10} {4.4e-11 9.7e-11 2.05e-10}}
            fall_constraint {{1.18e-10 1.57e-10 2.81e-10} {9.9e-11 1.41e-10 2.64e-10}}
        }
        hold_rising {
            related         CLK
            index_1         {1.0e-11 5.0e-10}
            index_2         {1.0e-11 5.0e-10 1.5e-9}
            rise_constraint {{-3.9e-11 -8.7e-11 -1.79e-10} {-2.2e-11 -7.1e-11 -1.62e-10}}
            fall_constraint {{-5.4e-11 -9.2e-11 -2.18e-10} {-3.6e-11 -7.8e-11 -2.01e-10}}
        }
    }
}
