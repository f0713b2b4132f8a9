/* ----------------------------------------------------------------------------
 * sta_garbled.lib  cell library cut short inside a timing group
 * ---------------------------------------------------------------------------- */
library ("sta_garbled") {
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
