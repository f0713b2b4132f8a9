/* ----------------------------------------------------------------------------
 * sta_cells.lib  one made-up flip-flop and one inverter for link checks
 * ---------------------------------------------------------------------------- */
library ("sta_cells") {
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

    cell ("edgestrike_case_ff") {
        area : 20;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction   : "input";
            clock       : "true";
            capacitance : 0.002;
        }
        pin ("D") {
            direction   : "input";
            capacitance : 0.002;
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
                related_pin    : "CLK";
                timing_type    : "rising_edge";
                cell_rise ("scalar")        { values ("0.300"); }
                cell_fall ("scalar")        { values ("0.325"); }
                rise_transition ("scalar")  { values ("0.075"); }
                fall_transition ("scalar")  { values ("0.060"); }
            }
        }
    }

    cell ("edgestrike_case_inv") {
        area : 4;
        pin ("A") {
            direction   : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function  : "!A";
            timing () {
                related_pin    : "A";
                timing_sense   : "negative_unate";
                cell_rise ("scalar")        { values ("0.050"); }
                cell_fall ("scalar")        { values ("0.040"); }
                rise_transition ("scalar")  { values ("0.045"); }
                fall_transition ("scalar")  { values ("0.035"); }
            }
        }
    }
}
