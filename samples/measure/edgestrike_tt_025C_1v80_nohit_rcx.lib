/* Made by edgestrike from its own ngspice runs. */
/* Run: make nohit (flows/nohit.tcl -cell dfxtp_1 -kind extracted), unfiltered measurement library; method hash 8be43ecd4fa80a19b7a3d90788191c6e737a0d6187513a9b2324db68110d4af5 (deck templates, search, criterion, refinement and writer code of the no-hit tables) */
/* Netlist: extracted (sky130_fd_sc_hd__dfxtp_1.spice) */
/* Criterion: setup is the least data-to-clock time and hold the least clock-to-data time at which the output reaches the captured value, keeps it, and its delay is at most (1 + 0.1) times the reference delay measured with the data settled 2 ns from the edge at the same slews, load and hit (10% push-out, as the kit's violation_delay_degrade_pct), with 1.7 fF on the output, the header's thresholds and its ramp driver waveform. Each transient starts from the state that a full clock cycle capturing the old value at the same slews and load leaves, simulated once and loaded with .ic */
/* tau = 90 ps is taken from a 90 nm study (Analysis and Optimization of Sequential Circuit Elements to Combat Single-Event Timing Upsets, section II.A) and is not calibrated for sky130. */
/* Delay and constraint tables are measured with no hit. */
library ("edgestrike_tt_025C_1v80_nohit_rcx") {
    define(driver_model, library, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0.0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    driver_model : "ramp";
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_7_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_9_9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("vio_11_7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("width_8") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.019200;
        leakage_power () {
            value : 0.016515072;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.012440700;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.018165960;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.013936572;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.012360456;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.010125720;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.020483100;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.018092880;
            when : "CLK&D&Q";
        }
        cell_leakage_power : 0.015265057;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0020370;
            rise_capacitance : 0.0020370;
            fall_capacitance : 0.0020363;
            max_transition : 1.500000;
            internal_power () {
                rise_power ("energy_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0191240, 0.0190459, 0.0188775, 0.0185084, 0.0181601, 0.0180810, 0.0186999");
                }
                fall_power ("energy_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0238932, 0.0237277, 0.0234982, 0.0232453, 0.0229715, 0.0229468, 0.0235740");
                }
            }
            timing () {
                /* Criterion: minimum pulse width is the least clock pulse, between its input threshold crossings, after which the output reaches the captured value, keeps it, and its delay from the capturing edge is at most (1 + 0.1) times that after a pulse 2 ns wider (10% push-out), taken over both captured values with 1.7 fF on the output. A high pulse captures on its own rising edge, a low pulse on its closing one. No pulse is narrower than its full ramps, so that it reaches the rail. Each transient starts from the state that a full clock cycle capturing the old value at the same slews and load leaves, simulated once and loaded with .ic */
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_8") {
                    index_1("0.010000, 0.071250, 0.101875, 0.132500, 0.193750, 0.255000, 0.500000, 1.500000");
                    values("0.163883, 0.171729, 0.179801, 0.220833, 0.322917, 0.425000, 0.833333, 2.500000");
                }
                fall_constraint ("width_8") {
                    index_1("0.010000, 0.071250, 0.101875, 0.132500, 0.193750, 0.255000, 0.500000, 1.500000");
                    values("0.235173, 0.245703, 0.256706, 0.272103, 0.322917, 0.425000, 0.833333, 2.500000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0018290;
            rise_capacitance : 0.0018284;
            fall_capacitance : 0.0018290;
            max_transition : 1.500000;
            internal_power () {
                rise_power ("energy_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0131699, 0.0131089, 0.0130387, 0.0129428, 0.0128391, 0.0128669, 0.0133679");
                }
                fall_power ("energy_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0173792, 0.0172657, 0.0171321, 0.0170085, 0.0169207, 0.0170523, 0.0177003");
                }
            }
            timing () {
                /* Criterion: setup is the least data-to-clock time and hold the least clock-to-data time at which the output reaches the captured value, keeps it, and its delay is at most (1 + 0.1) times the reference delay measured with the data settled 2 ns from the edge at the same slews, load and hit (10% push-out, as the kit's violation_delay_degrade_pct), with 1.7 fF on the output, the header's thresholds and its ramp driver waveform. Each transient starts from the state that a full clock cycle capturing the old value at the same slews and load leaves, simulated once and loaded with .ic */
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_11_7") {
                    index_1("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
                    index_2("0.010000, 0.071250, 0.132500, 0.255000, 0.500000, 1.000000, 1.500000");
                    values("0.072266, 0.093750, 0.112061, 0.142090, 0.182373, 0.229248, 0.253418", \
                        "0.048584, 0.070068, 0.088623, 0.118408, 0.158203, 0.204346, 0.228027", \
                        "0.032959, 0.054687, 0.072998, 0.101318, 0.138916, 0.183105, 0.205811", \
                        "0.016113, 0.037598, 0.055420, 0.082275, 0.117676, 0.158203, 0.178467", \
                        "0.006592, 0.027588, 0.045166, 0.071533, 0.105957, 0.144531, 0.163330", \
                        "0.000244, 0.021240, 0.038330, 0.064453, 0.098145, 0.135742, 0.153809", \
                        "-0.004150, 0.016602, 0.033447, 0.059570, 0.092529, 0.129395, 0.146729", \
                        "-0.007080, 0.013428, 0.030273, 0.056152, 0.088623, 0.124756, 0.141846", \
                        "-0.009521, 0.010742, 0.027100, 0.052490, 0.084717, 0.119873, 0.136230", \
                        "-0.009033, 0.010986, 0.027100, 0.052246, 0.083984, 0.118408, 0.134277", \
                        "-0.006348, 0.013428, 0.029297, 0.054199, 0.085693, 0.119629, 0.134766");
                }
                fall_constraint ("vio_11_7") {
                    index_1("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.625000, 0.750000, 1.000000, 1.250000, 1.500000");
                    index_2("0.010000, 0.071250, 0.132500, 0.255000, 0.500000, 1.000000, 1.500000");
                    values("0.113770, 0.140137, 0.168457, 0.226074, 0.335205, 0.518066, 0.666504", \
                        "0.092285, 0.118652, 0.147217, 0.205078, 0.313477, 0.494873, 0.643311", \
                        "0.074463, 0.100586, 0.128906, 0.186768, 0.294678, 0.475098, 0.623535", \
                        "0.046143, 0.072266, 0.100586, 0.157959, 0.264648, 0.444336, 0.592773", \
                        "0.025146, 0.051270, 0.079590, 0.136719, 0.242432, 0.421631, 0.570068", \
                        "0.008057, 0.034668, 0.062988, 0.119873, 0.224609, 0.403564, 0.552002", \
                        "-0.006348, 0.020508, 0.049072, 0.105957, 0.209961, 0.388184, 0.536621", \
                        "-0.018555, 0.008545, 0.037354, 0.093994, 0.197510, 0.375244, 0.523437", \
                        "-0.037842, -0.010498, 0.018555, 0.075195, 0.178223, 0.354736, 0.502686", \
                        "-0.052002, -0.024414, 0.004639, 0.061279, 0.163818, 0.339844, 0.487305", \
                        "-0.062012, -0.034424, -0.005615, 0.051025, 0.153076, 0.328613, 0.475830");
                }
            }
            timing () {
                /* Criterion: setup is the least data-to-clock time and hold the least clock-to-data time at which the output reaches the captured value, keeps it, and its delay is at most (1 + 0.1) times the reference delay measured with the data settled 2 ns from the edge at the same slews, load and hit (10% push-out, as the kit's violation_delay_degrade_pct), with 1.7 fF on the output, the header's thresholds and its ramp driver waveform. Each transient starts from the state that a full clock cycle capturing the old value at the same slews and load leaves, simulated once and loaded with .ic */
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_9_9") {
                    index_1("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
                    index_2("0.010000, 0.040625, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 1.000000, 1.500000");
                    values("-0.031494, -0.042480, -0.052734, -0.070557, -0.095459, -0.113037, -0.126221, -0.155762, -0.164551", \
                        "-0.014160, -0.025635, -0.035889, -0.053223, -0.077393, -0.094482, -0.107178, -0.136719, -0.145752", \
                        "-0.003174, -0.014160, -0.024658, -0.041748, -0.065674, -0.082275, -0.094727, -0.123535, -0.132812", \
                        "0.010498, -0.000488, -0.010498, -0.027344, -0.051025, -0.067383, -0.079834, -0.108398, -0.117676", \
                        "0.018799, 0.008057, -0.001709, -0.018311, -0.041992, -0.058350, -0.070557, -0.098877, -0.108398", \
                        "0.024414, 0.013672, 0.003906, -0.012451, -0.035889, -0.052246, -0.064453, -0.092773, -0.102295", \
                        "0.030029, 0.019775, 0.010254, -0.005859, -0.029297, -0.045654, -0.057861, -0.085938, -0.095459", \
                        "0.031006, 0.020752, 0.011475, -0.004150, -0.027832, -0.043945, -0.056152, -0.084229, -0.093994", \
                        "0.025146, 0.014893, 0.005859, -0.009521, -0.032959, -0.049316, -0.061523, -0.089600, -0.099365");
                }
                fall_constraint ("vio_9_9") {
                    index_1("0.010000, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
                    index_2("0.010000, 0.040625, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 1.000000, 1.500000");
                    values("-0.034668, -0.047119, -0.060791, -0.089355, -0.144531, -0.194336, -0.238525, -0.385254, -0.501953", \
                        "-0.015869, -0.027832, -0.041260, -0.069336, -0.124512, -0.174805, -0.219238, -0.368652, -0.488281", \
                        "0.000977, -0.011475, -0.024902, -0.052734, -0.107422, -0.157715, -0.202637, -0.354736, -0.477783", \
                        "0.028809, 0.015625, 0.001709, -0.026611, -0.081055, -0.131348, -0.176758, -0.331299, -0.457764", \
                        "0.049561, 0.035889, 0.021729, -0.006836, -0.061523, -0.112061, -0.157471, -0.312988, -0.441406", \
                        "0.066162, 0.052246, 0.037842, 0.009033, -0.045898, -0.096436, -0.141846, -0.298096, -0.427246", \
                        "0.090820, 0.077148, 0.062500, 0.033691, -0.021729, -0.072266, -0.117920, -0.274658, -0.405029", \
                        "0.107910, 0.094238, 0.079834, 0.051025, -0.004150, -0.054688, -0.100586, -0.257812, -0.388672", \
                        "0.128174, 0.114746, 0.100830, 0.072266, 0.017822, -0.032471, -0.078369, -0.235840, -0.367188");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.1620580;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.271698, 0.278930, 0.296086, 0.338512, 0.447277, 0.729401, 1.467215", \
                        "0.276418, 0.283654, 0.300799, 0.343238, 0.452000, 0.734113, 1.471938", \
                        "0.287414, 0.294655, 0.311814, 0.354238, 0.462998, 0.745120, 1.482938", \
                        "0.312562, 0.319798, 0.336950, 0.379377, 0.488137, 0.770285, 1.508082", \
                        "0.358135, 0.365376, 0.382522, 0.424956, 0.533715, 0.815839, 1.553658", \
                        "0.420782, 0.428023, 0.445188, 0.487590, 0.596335, 0.878507, 1.616322", \
                        "0.493932, 0.501185, 0.518355, 0.560735, 0.669495, 0.951653, 1.689504");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.287122, 0.292445, 0.303562, 0.326219, 0.375856, 0.499132, 0.820997", \
                        "0.291784, 0.297106, 0.308227, 0.330884, 0.380511, 0.503783, 0.825666", \
                        "0.302639, 0.307960, 0.319083, 0.341755, 0.391382, 0.514685, 0.836526", \
                        "0.327373, 0.332701, 0.343828, 0.366476, 0.416101, 0.539374, 0.861248", \
                        "0.371696, 0.377021, 0.388143, 0.410795, 0.460426, 0.583693, 0.905568", \
                        "0.431593, 0.436915, 0.448050, 0.470697, 0.520331, 0.643637, 0.965476", \
                        "0.499283, 0.504604, 0.515734, 0.538387, 0.588023, 0.711297, 1.033166");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.025600, 0.033231, 0.053953, 0.111048, 0.263796, 0.664320, 1.715247", \
                        "0.025607, 0.033223, 0.053950, 0.111059, 0.263791, 0.664311, 1.715247", \
                        "0.025606, 0.033222, 0.053950, 0.111061, 0.263796, 0.664318, 1.715247", \
                        "0.025610, 0.033229, 0.053959, 0.111048, 0.263780, 0.664307, 1.715247", \
                        "0.025616, 0.033230, 0.053954, 0.111062, 0.263796, 0.664319, 1.715248", \
                        "0.025659, 0.033278, 0.053961, 0.111030, 0.263765, 0.664270, 1.715249", \
                        "0.025779, 0.033368, 0.054031, 0.111078, 0.263787, 0.664322, 1.715252");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.018345, 0.022072, 0.030893, 0.052638, 0.110492, 0.269516, 0.692383", \
                        "0.018353, 0.022064, 0.030893, 0.052634, 0.110501, 0.269607, 0.692321", \
                        "0.018346, 0.022064, 0.030895, 0.052649, 0.110483, 0.269572, 0.692379", \
                        "0.018346, 0.022064, 0.030886, 0.052649, 0.110474, 0.269578, 0.692344", \
                        "0.018349, 0.022071, 0.030898, 0.052650, 0.110473, 0.269577, 0.692391", \
                        "0.018346, 0.022064, 0.030892, 0.052642, 0.110500, 0.269585, 0.692392", \
                        "0.018363, 0.022074, 0.030906, 0.052643, 0.110478, 0.269547, 0.692380");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.0380561, 0.0394374, 0.0430118, 0.0522470, 0.0761355, 0.1382961, 0.2877098", \
                        "0.0379799, 0.0393611, 0.0429357, 0.0521716, 0.0760595, 0.1382205, 0.2879474", \
                        "0.0378165, 0.0391989, 0.0427744, 0.0520094, 0.0758972, 0.1380585, 0.2884748", \
                        "0.0374054, 0.0387874, 0.0423620, 0.0515966, 0.0754864, 0.1376463, 0.2895224", \
                        "0.0369739, 0.0383549, 0.0419291, 0.0511643, 0.0750521, 0.1372143, 0.2919632", \
                        "0.0368088, 0.0381885, 0.0417624, 0.0509909, 0.0748778, 0.1370487, 0.2960348", \
                        "0.0373229, 0.0387029, 0.0422743, 0.0515014, 0.0753852, 0.1375545, 0.2995249");
                }
                fall_power ("energy_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.0399641, 0.0387734, 0.0355481, 0.0267689, 0.0032798, -0.0586073, -0.2209459", \
                        "0.0398780, 0.0386866, 0.0354619, 0.0266827, 0.0031937, -0.0586934, -0.2210321", \
                        "0.0396847, 0.0384935, 0.0352690, 0.0264904, 0.0030011, -0.0588861, -0.2212247", \
                        "0.0392732, 0.0380823, 0.0348580, 0.0260780, 0.0025878, -0.0592996, -0.2216382", \
                        "0.0389332, 0.0377421, 0.0345173, 0.0257377, 0.0022482, -0.0596387, -0.2219773", \
                        "0.0389109, 0.0377194, 0.0344951, 0.0257159, 0.0022269, -0.0596607, -0.2219993", \
                        "0.0396434, 0.0384518, 0.0352277, 0.0264486, 0.0029590, -0.0589278, -0.2212664");
                }
            }
        }
    }
}
