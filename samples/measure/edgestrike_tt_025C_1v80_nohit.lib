/* Made by edgestrike from its own ngspice runs. */
/* Run: make nohit (flows/nohit.tcl -cell dfxtp_1 -kind plain), unfiltered measurement library; method hash 8be43ecd4fa80a19b7a3d90788191c6e737a0d6187513a9b2324db68110d4af5 (deck templates, search, criterion, refinement and writer code of the no-hit tables) */
/* Netlist: plain (sky130_fd_sc_hd.spice) */
/* Criterion: setup is the least data-to-clock time and hold the least clock-to-data time at which the output reaches the captured value, keeps it, and its delay is at most (1 + 0.1) times the reference delay measured with the data settled 2 ns from the edge at the same slews, load and hit (10% push-out, as the kit's violation_delay_degrade_pct), with 1.7 fF on the output, the header's thresholds and its ramp driver waveform. Each transient starts from the state that a full clock cycle capturing the old value at the same slews and load leaves, simulated once and loaded with .ic */
/* tau = 90 ps is taken from a 90 nm study (Analysis and Optimization of Sequential Circuit Elements to Combat Single-Event Timing Upsets, section II.A) and is not calibrated for sky130. */
/* Delay and constraint tables are measured with no hit. */
library ("edgestrike_tt_025C_1v80_nohit") {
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
    lu_table_template ("vio_8_7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_10_8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("width_9") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.019200;
        leakage_power () {
            value : 0.016772310;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.012704094;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.018406440;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.014183424;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.012605868;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.010382562;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.020728440;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.018349740;
            when : "CLK&D&Q";
        }
        cell_leakage_power : 0.015516610;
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
            capacitance : 0.0013310;
            rise_capacitance : 0.0013310;
            fall_capacitance : 0.0013301;
            max_transition : 1.500000;
            internal_power () {
                rise_power ("energy_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0068119, 0.0067117, 0.0065252, 0.0063387, 0.0062822, 0.0065308, 0.0075271");
                }
                fall_power ("energy_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0107961, 0.0106540, 0.0105064, 0.0103743, 0.0103581, 0.0106209, 0.0115615");
                }
            }
            timing () {
                /* Criterion: minimum pulse width is the least clock pulse, between its input threshold crossings, after which the output reaches the captured value, keeps it, and its delay from the capturing edge is at most (1 + 0.1) times that after a pulse 2 ns wider (10% push-out), taken over both captured values with 1.7 fF on the output. A high pulse captures on its own rising edge, a low pulse on its closing one. No pulse is narrower than its full ramps, so that it reaches the rail. Each transient starts from the state that a full clock cycle capturing the old value at the same slews and load leaves, simulated once and loaded with .ic */
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_9") {
                    index_1("0.010000, 0.040625, 0.055937, 0.071250, 0.101875, 0.132500, 0.255000, 0.500000, 1.500000");
                    values("0.098454, 0.098714, 0.099821, 0.118750, 0.169792, 0.220833, 0.425000, 0.833333, 2.500000");
                }
                fall_constraint ("width_9") {
                    index_1("0.010000, 0.040625, 0.055937, 0.071250, 0.101875, 0.132500, 0.255000, 0.500000, 1.500000");
                    values("0.128483, 0.130941, 0.134977, 0.140723, 0.169792, 0.220833, 0.425000, 0.833333, 2.500000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0010897;
            rise_capacitance : 0.0010895;
            fall_capacitance : 0.0010897;
            max_transition : 1.500000;
            internal_power () {
                rise_power ("energy_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0075659, 0.0075162, 0.0074626, 0.0073794, 0.0073307, 0.0074666, 0.0081244");
                }
                fall_power ("energy_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    values("0.0103457, 0.0102537, 0.0101554, 0.0100745, 0.0100682, 0.0102927, 0.0110218");
                }
            }
            timing () {
                /* Criterion: setup is the least data-to-clock time and hold the least clock-to-data time at which the output reaches the captured value, keeps it, and its delay is at most (1 + 0.1) times the reference delay measured with the data settled 2 ns from the edge at the same slews, load and hit (10% push-out, as the kit's violation_delay_degrade_pct), with 1.7 fF on the output, the header's thresholds and its ramp driver waveform. Each transient starts from the state that a full clock cycle capturing the old value at the same slews and load leaves, simulated once and loaded with .ic */
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_10_8") {
                    index_1("0.010000, 0.040625, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
                    index_2("0.010000, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 1.000000, 1.500000");
                    values("0.035400, 0.045898, 0.055176, 0.071045, 0.093262, 0.119141, 0.141357, 0.144775", \
                        "0.026367, 0.036865, 0.046143, 0.061279, 0.082275, 0.107666, 0.129150, 0.132324", \
                        "0.021240, 0.031982, 0.041016, 0.055420, 0.075195, 0.099121, 0.119385, 0.121826", \
                        "0.015625, 0.026123, 0.034912, 0.048828, 0.067383, 0.089355, 0.107178, 0.108154", \
                        "0.010498, 0.020752, 0.029297, 0.042480, 0.060059, 0.080566, 0.096436, 0.095703", \
                        "0.008789, 0.018799, 0.027344, 0.040283, 0.057373, 0.076904, 0.091797, 0.090576", \
                        "0.009277, 0.019287, 0.027344, 0.040283, 0.057129, 0.076172, 0.090332, 0.088623", \
                        "0.013916, 0.023682, 0.031738, 0.044189, 0.060547, 0.078857, 0.092285, 0.090088", \
                        "0.021973, 0.031494, 0.039307, 0.051514, 0.067871, 0.085693, 0.098389, 0.095947", \
                        "0.043457, 0.052734, 0.060303, 0.072266, 0.088135, 0.105469, 0.117187, 0.114502");
                }
                fall_constraint ("vio_10_8") {
                    index_1("0.010000, 0.040625, 0.071250, 0.132500, 0.255000, 0.377500, 0.500000, 0.750000, 1.000000, 1.500000");
                    index_2("0.010000, 0.040625, 0.071250, 0.132500, 0.255000, 0.500000, 1.000000, 1.500000");
                    values("0.083008, 0.095947, 0.110107, 0.138672, 0.194092, 0.286621, 0.430908, 0.546875", \
                        "0.071045, 0.083984, 0.098145, 0.126953, 0.182617, 0.274658, 0.419189, 0.535156", \
                        "0.062500, 0.075439, 0.089355, 0.118408, 0.173828, 0.265625, 0.409668, 0.526123", \
                        "0.050049, 0.062988, 0.077148, 0.105957, 0.161133, 0.252930, 0.397217, 0.514648", \
                        "0.033691, 0.046875, 0.060791, 0.089844, 0.144531, 0.235840, 0.380859, 0.499512", \
                        "0.023193, 0.036133, 0.050293, 0.079102, 0.133301, 0.224609, 0.369873, 0.489014", \
                        "0.015625, 0.028809, 0.043213, 0.071777, 0.125732, 0.216309, 0.361816, 0.481445", \
                        "0.006348, 0.020020, 0.034180, 0.062988, 0.116211, 0.206543, 0.351807, 0.471924", \
                        "0.002441, 0.016357, 0.030762, 0.059326, 0.112305, 0.202148, 0.347412, 0.467529", \
                        "0.005615, 0.019287, 0.033447, 0.062256, 0.114746, 0.204102, 0.348877, 0.469482");
                }
            }
            timing () {
                /* Criterion: setup is the least data-to-clock time and hold the least clock-to-data time at which the output reaches the captured value, keeps it, and its delay is at most (1 + 0.1) times the reference delay measured with the data settled 2 ns from the edge at the same slews, load and hit (10% push-out, as the kit's violation_delay_degrade_pct), with 1.7 fF on the output, the header's thresholds and its ramp driver waveform. Each transient starts from the state that a full clock cycle capturing the old value at the same slews and load leaves, simulated once and loaded with .ic */
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_8_7") {
                    index_1("0.010000, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.500000");
                    index_2("0.010000, 0.071250, 0.132500, 0.255000, 0.500000, 1.000000, 1.500000");
                    values("-0.020508, -0.040283, -0.053711, -0.070801, -0.088623, -0.097656, -0.089844", \
                        "-0.010010, -0.029297, -0.041748, -0.057617, -0.074707, -0.083496, -0.076172", \
                        "-0.005859, -0.024414, -0.036621, -0.052490, -0.068848, -0.077637, -0.070801", \
                        "-0.002197, -0.020264, -0.032471, -0.047852, -0.063965, -0.072754, -0.066162", \
                        "-0.003418, -0.020996, -0.032959, -0.047852, -0.063965, -0.072510, -0.066406", \
                        "-0.009766, -0.027100, -0.039062, -0.053955, -0.069580, -0.078369, -0.072510", \
                        "-0.019287, -0.036133, -0.047852, -0.062744, -0.078369, -0.087158, -0.081543", \
                        "-0.042969, -0.059570, -0.071289, -0.086182, -0.101318, -0.110107, -0.104492");
                }
                fall_constraint ("vio_8_7") {
                    index_1("0.010000, 0.071250, 0.132500, 0.255000, 0.500000, 0.750000, 1.000000, 1.500000");
                    index_2("0.010000, 0.071250, 0.132500, 0.255000, 0.500000, 1.000000, 1.500000");
                    values("-0.039307, -0.066406, -0.095459, -0.147705, -0.229004, -0.354004, -0.454102", \
                        "-0.021729, -0.048828, -0.077393, -0.130127, -0.212891, -0.342529, -0.447510", \
                        "-0.010010, -0.037109, -0.065674, -0.117920, -0.201416, -0.333496, -0.441162", \
                        "0.006104, -0.021484, -0.050049, -0.102051, -0.185791, -0.319580, -0.429443", \
                        "0.024658, -0.003906, -0.032471, -0.084473, -0.167969, -0.303223, -0.414795", \
                        "0.033447, 0.005127, -0.023926, -0.075439, -0.159180, -0.294678, -0.407471", \
                        "0.036621, 0.008301, -0.020508, -0.072021, -0.155518, -0.291504, -0.404785", \
                        "0.033203, 0.005127, -0.023193, -0.073975, -0.157715, -0.293945, -0.408203");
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
                    values("0.167742, 0.175190, 0.192282, 0.234626, 0.343079, 0.624937, 1.362612", \
                        "0.172395, 0.179842, 0.196929, 0.239309, 0.347729, 0.629587, 1.367258", \
                        "0.183100, 0.190546, 0.207636, 0.250005, 0.358417, 0.640292, 1.377966", \
                        "0.203614, 0.211064, 0.228155, 0.270517, 0.378912, 0.660796, 1.398475", \
                        "0.231930, 0.239371, 0.256460, 0.298841, 0.407253, 0.689110, 1.426796", \
                        "0.264402, 0.271855, 0.288944, 0.331294, 0.439689, 0.721585, 1.459269", \
                        "0.287018, 0.294474, 0.311556, 0.353899, 0.462321, 0.744199, 1.481885");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.150237, 0.155765, 0.166342, 0.187435, 0.235568, 0.358525, 0.680385", \
                        "0.154841, 0.160379, 0.170947, 0.192042, 0.240163, 0.363128, 0.684989", \
                        "0.165602, 0.171133, 0.181707, 0.202795, 0.250915, 0.373882, 0.695745", \
                        "0.185349, 0.190881, 0.201453, 0.222543, 0.270660, 0.393633, 0.715495", \
                        "0.211643, 0.217171, 0.227752, 0.248812, 0.296948, 0.419913, 0.741777", \
                        "0.240441, 0.245977, 0.256551, 0.277642, 0.325757, 0.448736, 0.770590", \
                        "0.254165, 0.259697, 0.270267, 0.291361, 0.339492, 0.462460, 0.784317");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.014737, 0.022577, 0.043798, 0.101816, 0.254705, 0.655310, 1.706390", \
                        "0.014737, 0.022584, 0.043794, 0.101852, 0.254699, 0.655329, 1.706389", \
                        "0.014738, 0.022584, 0.043807, 0.101855, 0.254600, 0.655290, 1.706388", \
                        "0.014742, 0.022577, 0.043810, 0.101851, 0.254522, 0.655333, 1.706391", \
                        "0.014747, 0.022570, 0.043795, 0.101852, 0.254691, 0.655346, 1.706379", \
                        "0.014753, 0.022586, 0.043816, 0.101847, 0.254605, 0.655325, 1.706389", \
                        "0.014789, 0.022635, 0.043890, 0.101809, 0.254795, 0.655361, 1.706362");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.010863, 0.014607, 0.023350, 0.045331, 0.104673, 0.265551, 0.688480", \
                        "0.010862, 0.014607, 0.023350, 0.045331, 0.104679, 0.265370, 0.688453", \
                        "0.010863, 0.014605, 0.023352, 0.045330, 0.104680, 0.265384, 0.688420", \
                        "0.010863, 0.014607, 0.023345, 0.045342, 0.104678, 0.265546, 0.688475", \
                        "0.010863, 0.014607, 0.023351, 0.045322, 0.104687, 0.265531, 0.688404", \
                        "0.010866, 0.014609, 0.023359, 0.045330, 0.104661, 0.265331, 0.688444", \
                        "0.010868, 0.014613, 0.023354, 0.045334, 0.104603, 0.265568, 0.688481");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.0191696, 0.0205831, 0.0241941, 0.0334350, 0.0573158, 0.1194105, 0.2708420", \
                        "0.0190708, 0.0204837, 0.0240956, 0.0333387, 0.0572173, 0.1193133, 0.2710094", \
                        "0.0188447, 0.0202584, 0.0238688, 0.0331130, 0.0569907, 0.1190847, 0.2713748", \
                        "0.0185668, 0.0199810, 0.0235913, 0.0328334, 0.0567119, 0.1188075, 0.2723936", \
                        "0.0184182, 0.0198320, 0.0234424, 0.0326840, 0.0565619, 0.1186581, 0.2748200", \
                        "0.0185837, 0.0199972, 0.0236071, 0.0328619, 0.0567131, 0.1188219, 0.2785622", \
                        "0.0195016, 0.0209134, 0.0245206, 0.0337570, 0.0576359, 0.1197399, 0.2818129");
                }
                fall_power ("energy_7_7") {
                    index_1("0.010000, 0.023051, 0.053133, 0.122474, 0.282311, 0.650743, 1.500000");
                    index_2("0.0005000, 0.0013105, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620580");
                    values("0.0194016, 0.0182735, 0.0151099, 0.0063110, -0.0172253, -0.0791360, -0.2414868", \
                        "0.0192839, 0.0181565, 0.0149918, 0.0061931, -0.0173430, -0.0792542, -0.2416049", \
                        "0.0190758, 0.0179474, 0.0147837, 0.0059843, -0.0175516, -0.0794628, -0.2418135", \
                        "0.0189048, 0.0177773, 0.0146127, 0.0058138, -0.0177221, -0.0796331, -0.2419838", \
                        "0.0188925, 0.0177639, 0.0145997, 0.0058019, -0.0177336, -0.0796445, -0.2419950", \
                        "0.0192088, 0.0180809, 0.0149163, 0.0061173, -0.0174177, -0.0793298, -0.2416796", \
                        "0.0203015, 0.0191737, 0.0160085, 0.0072104, -0.0163255, -0.0782360, -0.2405867");
                }
            }
        }
    }
}
