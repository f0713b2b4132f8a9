/* Made by edgestrike from its own ngspice runs. */
/* tau = 90 ps is taken from a 90 nm study (hand-made case) and is not calibrated for sky130. */
/* worst_q=10f: each setup and hold entry is the greatest value over both diffusions and every ok t_skew of the strike's range under a 10 fC hit, outside every upset and guard band, its guard edges included, and never less than the value without a hit. Where the greatest lies at a point that is no guard edge, the two intervals beside it are searched for the local maximum down to 1.25 ps. A search that fails at both ends of its bracket is repeated with its passing end at 1.95 ns. Delay, transition, pulse width, capacitance, energy and leakage are measured with no hit. */
/* worst_q range of dfxtp_1: t_skew -30.000 to 40.000 ps at a 10.000 ps step, guard width G 5.000 ps; every entry is swept over the whole range; onsets of upset are bisected to 0.01 ps with settled transients, and the t_skew within G of an onset on its clear side is a guard band */
/* worst_q slew grid of dfxtp_1: clock slews 0.0100 0.5000 1.5000 ns, data slews 0.0100 0.5000 1.5000 ns, from the kit's 0.0100 0.5000 1.5000 ns and 0.0100 0.5000 1.5000 ns with a line where a midpoint misses the straight line by more than 5% or 2 ps */
/* worst_q entry D setup_rising rise_constraint, clock slew 0.0100 ns, data slew 0.0100 ns: 120.000 ps; hit 120.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 120.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 119.000 ps at -10.000 ps */
/* worst_q entry D setup_rising rise_constraint, clock slew 0.0100 ns, data slew 0.5000 ns: 123.700 ps; hit 123.700 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 123.700 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 122.700 ps at -10.000 ps */
/* worst_q entry D setup_rising rise_constraint, clock slew 0.0100 ns, data slew 1.5000 ns: 127.400 ps; hit 127.400 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 127.400 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 126.400 ps at -10.000 ps */
/* worst_q entry D setup_rising rise_constraint, clock slew 0.5000 ns, data slew 0.0100 ns: 131.000 ps; hit 131.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 131.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 130.000 ps at -10.000 ps */
/* worst_q entry D setup_rising rise_constraint, clock slew 0.5000 ns, data slew 0.5000 ns: 135.000 ps; hit 135.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 135.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 134.000 ps at -10.000 ps */
/* worst_q entry D setup_rising rise_constraint, clock slew 0.5000 ns, data slew 1.5000 ns: 139.000 ps; hit 139.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 139.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 138.000 ps at -10.000 ps */
/* worst_q entry D setup_rising rise_constraint, clock slew 1.5000 ns, data slew 0.0100 ns: 142.000 ps; hit 142.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 142.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 141.000 ps at -10.000 ps */
/* worst_q entry D setup_rising rise_constraint, clock slew 1.5000 ns, data slew 0.5000 ns: 146.300 ps; hit 146.300 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 146.300 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 145.300 ps at -10.000 ps */
/* worst_q entry D setup_rising rise_constraint, clock slew 1.5000 ns, data slew 1.5000 ns: 150.600 ps; hit 150.600 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 150.600 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 149.600 ps at -10.000 ps */
/* worst_q entry D setup_rising fall_constraint, clock slew 0.0100 ns, data slew 0.0100 ns: 122.100 ps; hit 122.100 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 122.100 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 121.100 ps at -10.000 ps */
/* worst_q entry D setup_rising fall_constraint, clock slew 0.0100 ns, data slew 0.5000 ns: 125.800 ps; hit 125.800 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 125.800 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 124.800 ps at -10.000 ps */
/* worst_q entry D setup_rising fall_constraint, clock slew 0.0100 ns, data slew 1.5000 ns: 129.500 ps; hit 129.500 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 129.500 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 128.500 ps at -10.000 ps */
/* worst_q entry D setup_rising fall_constraint, clock slew 0.5000 ns, data slew 0.0100 ns: 133.100 ps; hit 133.100 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 133.100 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 132.100 ps at -10.000 ps */
/* worst_q entry D setup_rising fall_constraint, clock slew 0.5000 ns, data slew 0.5000 ns: 137.100 ps; hit 137.100 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 137.100 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 136.100 ps at -10.000 ps */
/* worst_q entry D setup_rising fall_constraint, clock slew 0.5000 ns, data slew 1.5000 ns: 141.100 ps; hit 141.100 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 141.100 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 140.100 ps at -10.000 ps */
/* worst_q entry D setup_rising fall_constraint, clock slew 1.5000 ns, data slew 0.0100 ns: 144.100 ps; hit 144.100 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 144.100 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 143.100 ps at -10.000 ps */
/* worst_q entry D setup_rising fall_constraint, clock slew 1.5000 ns, data slew 0.5000 ns: 148.400 ps; hit 148.400 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 148.400 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 147.400 ps at -10.000 ps */
/* worst_q entry D setup_rising fall_constraint, clock slew 1.5000 ns, data slew 1.5000 ns: 152.700 ps; hit 152.700 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst 152.700 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst 151.700 ps at -10.000 ps */
/* worst_q entry D hold_rising rise_constraint, clock slew 0.0100 ns, data slew 0.0100 ns: -50.000 ps; hit -50.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -50.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -51.000 ps at -10.000 ps */
/* worst_q entry D hold_rising rise_constraint, clock slew 0.0100 ns, data slew 0.5000 ns: -46.300 ps; hit -46.300 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -46.300 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -47.300 ps at -10.000 ps */
/* worst_q entry D hold_rising rise_constraint, clock slew 0.0100 ns, data slew 1.5000 ns: -42.600 ps; hit -42.600 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -42.600 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -43.600 ps at -10.000 ps */
/* worst_q entry D hold_rising rise_constraint, clock slew 0.5000 ns, data slew 0.0100 ns: -39.000 ps; hit -39.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -39.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -40.000 ps at -10.000 ps */
/* worst_q entry D hold_rising rise_constraint, clock slew 0.5000 ns, data slew 0.5000 ns: -35.000 ps; hit -35.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -35.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -36.000 ps at -10.000 ps */
/* worst_q entry D hold_rising rise_constraint, clock slew 0.5000 ns, data slew 1.5000 ns: -31.000 ps; hit -31.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -31.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -32.000 ps at -10.000 ps */
/* worst_q entry D hold_rising rise_constraint, clock slew 1.5000 ns, data slew 0.0100 ns: -28.000 ps; hit -28.000 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -28.000 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -29.000 ps at -10.000 ps */
/* worst_q entry D hold_rising rise_constraint, clock slew 1.5000 ns, data slew 0.5000 ns: -23.700 ps; hit -23.700 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -23.700 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -24.700 ps at -10.000 ps */
/* worst_q entry D hold_rising rise_constraint, clock slew 1.5000 ns, data slew 1.5000 ns: -19.400 ps; hit -19.400 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -19.400 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -20.400 ps at -10.000 ps */
/* worst_q entry D hold_rising fall_constraint, clock slew 0.0100 ns, data slew 0.0100 ns: -47.900 ps; hit -47.900 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -47.900 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -48.900 ps at -10.000 ps */
/* worst_q entry D hold_rising fall_constraint, clock slew 0.0100 ns, data slew 0.5000 ns: -44.200 ps; hit -44.200 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -44.200 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -45.200 ps at -10.000 ps */
/* worst_q entry D hold_rising fall_constraint, clock slew 0.0100 ns, data slew 1.5000 ns: -40.500 ps; hit -40.500 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -40.500 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -41.500 ps at -10.000 ps */
/* worst_q entry D hold_rising fall_constraint, clock slew 0.5000 ns, data slew 0.0100 ns: -36.900 ps; hit -36.900 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -36.900 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -37.900 ps at -10.000 ps */
/* worst_q entry D hold_rising fall_constraint, clock slew 0.5000 ns, data slew 0.5000 ns: -32.900 ps; hit -32.900 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -32.900 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -33.900 ps at -10.000 ps */
/* worst_q entry D hold_rising fall_constraint, clock slew 0.5000 ns, data slew 1.5000 ns: -28.900 ps; hit -28.900 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -28.900 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -29.900 ps at -10.000 ps */
/* worst_q entry D hold_rising fall_constraint, clock slew 1.5000 ns, data slew 0.0100 ns: -25.900 ps; hit -25.900 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -25.900 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -26.900 ps at -10.000 ps */
/* worst_q entry D hold_rising fall_constraint, clock slew 1.5000 ns, data slew 0.5000 ns: -21.600 ps; hit -21.600 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -21.600 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -22.600 ps at -10.000 ps */
/* worst_q entry D hold_rising fall_constraint, clock slew 1.5000 ns, data slew 1.5000 ns: -17.300 ps; hit -17.300 ps at t_skew 10.000 ps on n; no hit -900.000 ps; window n worst -17.300 ps at 10.000 ps, guard 14.990 to 19.990 ps, upset 20.000 to 40.000 ps; p worst -18.300 ps at -10.000 ps */
library ("bench_case") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.500000, 1.500000");
                    values ("0.120000, 0.123700, 0.127400", \
                            "0.131000, 0.135000, 0.139000", \
                            "0.142000, 0.146300, 0.150600");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.500000, 1.500000");
                    values ("0.122100, 0.125800, 0.129500", \
                            "0.133100, 0.137100, 0.141100", \
                            "0.144100, 0.148400, 0.152700");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.500000, 1.500000");
                    values ("-0.050000, -0.046300, -0.042600", \
                            "-0.039000, -0.035000, -0.031000", \
                            "-0.028000, -0.023700, -0.019400");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.500000, 1.500000");
                    values ("-0.047900, -0.044200, -0.040500", \
                            "-0.036900, -0.032900, -0.028900", \
                            "-0.025900, -0.021600, -0.017300");
                }
            }
        }
    }
}
