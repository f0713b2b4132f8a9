/* ----------------------------------------------------------------------------
 * mapping_noflop.lib  one inverter and no flip-flop
 * ---------------------------------------------------------------------------- */
library ("mapping_noflop") {
    delay_model : "table_lookup";
    cell ("inv") {
        area : 1;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
}
