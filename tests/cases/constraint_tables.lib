/* constraint_tables.lib  constraint tables with unequal corners, for tests/constraint.test */
library (constraint_tables) {
    time_unit : "1ns";
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("width_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            direction : "input";
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    index_1("0.010000, 0.100000, 0.400000");
                    values("0.160000, 0.200000, 0.680000");
                }
                fall_constraint ("width_3") {
                    index_1("0.010000, 0.100000, 0.400000");
                    values("0.230000, 0.290000, 0.700000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3") {
                    index_1("0.010000, 0.100000, 0.400000");
                    index_2("0.010000, 0.050000, 0.250000");
                    values("0.070000, 0.090000, 0.150000", \
                        "0.040000, 0.065000, 0.120000", \
                        "0.010000, 0.030000, 0.100000");
                }
                fall_constraint ("vio_3_3") {
                    index_1("0.010000, 0.100000, 0.400000");
                    index_2("0.010000, 0.050000, 0.250000");
                    values("0.110000, 0.140000, 0.260000", \
                        "0.080000, 0.100000, 0.220000", \
                        "0.020000, 0.050000, 0.180000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3") {
                    index_1("0.010000, 0.100000, 0.400000");
                    index_2("0.010000, 0.050000, 0.250000");
                    values("-0.030000, -0.050000, -0.120000", \
                        "-0.010000, -0.035000, -0.100000", \
                        "0.005000, -0.020000, -0.080000");
                }
                fall_constraint ("vio_3_3") {
                    index_1("0.010000, 0.100000, 0.400000");
                    index_2("0.010000, 0.050000, 0.250000");
                    values("-0.040000, -0.090000, -0.250000", \
                        "-0.015000, -0.070000, -0.220000", \
                        "0.030000, -0.040000, -0.190000");
                }
            }
        }
    }
}
