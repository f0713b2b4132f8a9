/* ----------------------------------------------------------------------------
 * mapping_flop.lib  smallest library dfflibmap takes, one D flip-flop
 * ---------------------------------------------------------------------------- */
library ("mapping_flop") {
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
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
