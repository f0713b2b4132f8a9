/* ----------------------------------------------------------------------------
 * mapping_garbled.lib  library cut short inside a pin group
 * ---------------------------------------------------------------------------- */
library ("mapping_garbled") {
    delay_model : "table_lookup";
    cell ("flop") {
        area : 1;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input"
