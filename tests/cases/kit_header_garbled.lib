/* ----------------------------------------------------------------------------
 * kit_header_garbled.lib  header cut short, without time_unit
 * ---------------------------------------------------------------------------- */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
    #!@ garbled line without structure
    nom_voltage : 1.80
