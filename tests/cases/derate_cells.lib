/* ----------------------------------------------------------------------------
 * derate_cells.lib  made-up dfxtp_1 with round clock-to-q tables
 * ---------------------------------------------------------------------------- */
library ("derate_case_worst_q=10f") {
    delay_model                   : "table_lookup";
    time_unit                     : "1ns";
    voltage_unit                  : "1V";
    current_unit                  : "1mA";
    pulling_resistance_unit       : "1kohm";
    leakage_power_unit            : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process                   : 1;
    nom_voltage                   : 1.8;
    nom_temperature               : 25;
    input_threshold_pct_rise      : 50;
    input_threshold_pct_fall      : 50;
    output_threshold_pct_rise     : 50;
    output_threshold_pct_fall     : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library      : 1.0;

    lu_table_template ("clock_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1");
        index_2 ("0.0017, 0.005");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction   : "input";
            clock       : "true";
            capacitance : 0.0018;
        }
        pin ("D") {
            direction   : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") { values ("0.125"); }
                fall_constraint ("scalar") { values ("0.150"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") { values ("-0.025"); }
                fall_constraint ("scalar") { values ("-0.050"); }
            }
        }
        pin ("Q") {
            direction : "output";
            function  : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("clock_load") {
                    values ("0.300, 0.340", \
                            "0.320, 0.360");
                }
                cell_fall ("clock_load") {
                    values ("0.325, 0.370", \
                            "0.345, 0.390");
                }
                rise_transition ("clock_load") {
                    values ("0.040, 0.080", \
                            "0.045, 0.085");
                }
                fall_transition ("clock_load") {
                    values ("0.030, 0.060", \
                            "0.035, 0.065");
                }
            }
        }
    }
}
