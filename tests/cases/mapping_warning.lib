/* ----------------------------------------------------------------------------
 * mapping_warning.lib  flip-flop and gates without templates, ABC warns
 * ---------------------------------------------------------------------------- */
library ("mapping_warning") {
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
    cell ("buf") {
        area : 1;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
        }
    }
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
    cell ("nand2") {
        area : 1;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
        }
    }
}
