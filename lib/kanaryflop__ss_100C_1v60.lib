library ("kanaryflop__ss_100C_1v60") {
    /* kanaryflop: characterised by kanaryflop.libchar from ngspice runs on each cell's R+C extracted layout, 
       sky130.lib.spice corner ss, 100 C, 1.6 V. */
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    default_max_transition : 1.5;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0);
    lu_table_template ("kf_delay_7x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5");
    }
    power_lut_template ("kf_power_7x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5");
    }

    cell ("kanaryflop__or4_1") {
        area : 27.53;
        cell_footprint : "kanaryflop__or4";
        cell_leakage_power : 0.03878;
        leakage_power () {
            value : 0.07827;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.1124;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.07965;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.016;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.07965;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 0.01656;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 0.01563;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 0.0122;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 0.1124;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.01763;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 0.01655;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 0.0124;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 0.01601;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 0.0124;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 0.0122;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.01065;
            when : "A&B&C&D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.006091;
            rise_capacitance : 0.006088;
            fall_capacitance : 0.006094;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.006707");
                }
                fall_power ("scalar") {
                    values ("0.00672");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0064;
            rise_capacitance : 0.006397;
            fall_capacitance : 0.006403;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.007802");
                }
                fall_power ("scalar") {
                    values ("0.007909");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.006314;
            rise_capacitance : 0.006311;
            fall_capacitance : 0.006317;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.007405");
                }
                fall_power ("scalar") {
                    values ("0.007985");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00647;
            rise_capacitance : 0.006466;
            fall_capacitance : 0.006473;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.007516");
                }
                fall_power ("scalar") {
                    values ("0.007578");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "A | B | C | D";
            max_capacitance : 0.13;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.2219, 0.2363, 0.2818, 0.428, 0.9742", \
                        "0.2274, 0.2418, 0.2873, 0.4334, 0.9796", \
                        "0.2402, 0.2546, 0.3, 0.4462, 0.9923", \
                        "0.2703, 0.2845, 0.33, 0.4761, 1.022", \
                        "0.343, 0.3572, 0.4023, 0.5481, 1.094", \
                        "0.5136, 0.528, 0.573, 0.7175, 1.263", \
                        "0.8104, 0.8288, 0.8808, 1.03, 1.575");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.05647, 0.06702, 0.112, 0.2994, 1.08", \
                        "0.05627, 0.06755, 0.112, 0.2994, 1.08", \
                        "0.05625, 0.06707, 0.1117, 0.2993, 1.08", \
                        "0.05542, 0.06726, 0.112, 0.2994, 1.08", \
                        "0.05597, 0.06681, 0.1114, 0.2991, 1.079", \
                        "0.05863, 0.06917, 0.1117, 0.2985, 1.079", \
                        "0.078, 0.08867, 0.1268, 0.3032, 1.081");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.2131, 0.2286, 0.2775, 0.4169, 0.8696", \
                        "0.2175, 0.2331, 0.282, 0.4215, 0.8741", \
                        "0.2277, 0.2433, 0.2922, 0.4317, 0.8843", \
                        "0.2495, 0.2651, 0.3139, 0.4534, 0.906", \
                        "0.2963, 0.3116, 0.3602, 0.4996, 0.9523", \
                        "0.3685, 0.3845, 0.435, 0.5796, 1.035", \
                        "0.4418, 0.4609, 0.5177, 0.6699, 1.136");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.05341, 0.06561, 0.1065, 0.248, 0.8157", \
                        "0.05308, 0.06559, 0.1067, 0.2481, 0.8156", \
                        "0.05365, 0.06549, 0.1067, 0.2481, 0.8157", \
                        "0.05302, 0.06537, 0.1066, 0.2481, 0.8157", \
                        "0.05331, 0.06535, 0.1066, 0.2483, 0.8157", \
                        "0.05836, 0.0693, 0.1117, 0.2549, 0.8169", \
                        "0.07328, 0.0843, 0.1253, 0.2656, 0.8297");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.0143, 0.01434, 0.01449, 0.01477, 0.01493", \
                        "0.01416, 0.0142, 0.01435, 0.01463, 0.01479", \
                        "0.01393, 0.01397, 0.01412, 0.01441, 0.01457", \
                        "0.01351, 0.01355, 0.0137, 0.01399, 0.01415", \
                        "0.0129, 0.01294, 0.01308, 0.01334, 0.01352", \
                        "0.01247, 0.01248, 0.01255, 0.01275, 0.01292", \
                        "0.01283, 0.0128, 0.01278, 0.01286, 0.01293");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03216, 0.03226, 0.03256, 0.03294, 0.03313", \
                        "0.03211, 0.03221, 0.03251, 0.03289, 0.03308", \
                        "0.03202, 0.03212, 0.03242, 0.0328, 0.03299", \
                        "0.03192, 0.03202, 0.0323, 0.03268, 0.03287", \
                        "0.03185, 0.03194, 0.03218, 0.03254, 0.03277", \
                        "0.03197, 0.03204, 0.03224, 0.03259, 0.03288", \
                        "0.03277, 0.03281, 0.03295, 0.03327, 0.03362");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.244, 0.2577, 0.3014, 0.4444, 0.9879", \
                        "0.2496, 0.2633, 0.307, 0.45, 0.9936", \
                        "0.2624, 0.2761, 0.3198, 0.4628, 1.006", \
                        "0.292, 0.3056, 0.3494, 0.4924, 1.036", \
                        "0.3631, 0.3768, 0.4205, 0.5635, 1.107", \
                        "0.5323, 0.5462, 0.5898, 0.7323, 1.276", \
                        "0.834, 0.8516, 0.902, 1.049, 1.592");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.05342, 0.06518, 0.1087, 0.2955, 1.077", \
                        "0.0543, 0.06448, 0.1085, 0.2955, 1.078", \
                        "0.05338, 0.06462, 0.1088, 0.2954, 1.078", \
                        "0.05401, 0.06486, 0.1087, 0.2955, 1.077", \
                        "0.05393, 0.06502, 0.1089, 0.2956, 1.077", \
                        "0.05587, 0.067, 0.1091, 0.2956, 1.077", \
                        "0.07583, 0.0847, 0.1233, 0.3, 1.079");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.2384, 0.254, 0.3027, 0.4417, 0.894", \
                        "0.2429, 0.2583, 0.3071, 0.4461, 0.8984", \
                        "0.2533, 0.2689, 0.3175, 0.4566, 0.9089", \
                        "0.2753, 0.2908, 0.3395, 0.4785, 0.9309", \
                        "0.3198, 0.3355, 0.3844, 0.5239, 0.9764", \
                        "0.391, 0.4081, 0.4611, 0.6075, 1.063", \
                        "0.4706, 0.4911, 0.5521, 0.7097, 1.178");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.05298, 0.06531, 0.1064, 0.248, 0.8157", \
                        "0.05279, 0.0654, 0.1063, 0.2481, 0.8156", \
                        "0.05287, 0.06506, 0.1063, 0.248, 0.8157", \
                        "0.05264, 0.06484, 0.1063, 0.248, 0.8157", \
                        "0.05379, 0.06623, 0.107, 0.2484, 0.8158", \
                        "0.06138, 0.07333, 0.1152, 0.2563, 0.817", \
                        "0.07815, 0.09, 0.1322, 0.2705, 0.8305");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01438, 0.01441, 0.01455, 0.01482, 0.01498", \
                        "0.0143, 0.01433, 0.01447, 0.01474, 0.0149", \
                        "0.01411, 0.01414, 0.01428, 0.01456, 0.01472", \
                        "0.01365, 0.01369, 0.01382, 0.0141, 0.01426", \
                        "0.01296, 0.013, 0.01312, 0.01338, 0.01355", \
                        "0.01244, 0.01245, 0.01252, 0.01272, 0.01288", \
                        "0.01275, 0.01273, 0.01271, 0.01279, 0.01287");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03277, 0.03288, 0.03316, 0.03346, 0.03357", \
                        "0.03274, 0.03285, 0.03314, 0.03344, 0.03354", \
                        "0.03269, 0.0328, 0.03309, 0.03339, 0.0335", \
                        "0.03263, 0.03274, 0.03302, 0.03333, 0.03344", \
                        "0.03253, 0.03263, 0.0329, 0.03324, 0.03338", \
                        "0.03243, 0.03251, 0.03274, 0.03311, 0.03332", \
                        "0.03261, 0.03264, 0.0328, 0.03315, 0.03348");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.2421, 0.2558, 0.2994, 0.4423, 0.9858", \
                        "0.248, 0.2617, 0.3053, 0.4482, 0.9917", \
                        "0.2609, 0.2745, 0.3182, 0.4612, 1.005", \
                        "0.2904, 0.3041, 0.3478, 0.4908, 1.034", \
                        "0.3615, 0.3752, 0.4189, 0.5618, 1.105", \
                        "0.5308, 0.5446, 0.5881, 0.7306, 1.274", \
                        "0.8323, 0.8499, 0.9002, 1.047, 1.591");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.05346, 0.06513, 0.1086, 0.2954, 1.077", \
                        "0.05383, 0.06445, 0.1085, 0.2954, 1.078", \
                        "0.05324, 0.06471, 0.1087, 0.2954, 1.078", \
                        "0.05373, 0.06484, 0.1087, 0.2954, 1.077", \
                        "0.05418, 0.06472, 0.1087, 0.2956, 1.077", \
                        "0.05574, 0.06706, 0.1091, 0.2954, 1.077", \
                        "0.07551, 0.08457, 0.1234, 0.3001, 1.079");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.2381, 0.2537, 0.3023, 0.4411, 0.8933", \
                        "0.2425, 0.258, 0.3066, 0.4454, 0.8976", \
                        "0.2529, 0.2685, 0.317, 0.4558, 0.908", \
                        "0.2748, 0.2903, 0.3389, 0.4778, 0.93", \
                        "0.3193, 0.335, 0.3838, 0.5232, 0.9756", \
                        "0.3904, 0.4076, 0.4605, 0.6067, 1.062", \
                        "0.4698, 0.4903, 0.5514, 0.7088, 1.177");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.05298, 0.06532, 0.1064, 0.2481, 0.8157", \
                        "0.05281, 0.0654, 0.1063, 0.2481, 0.8156", \
                        "0.05279, 0.06504, 0.1063, 0.2481, 0.8157", \
                        "0.05263, 0.06475, 0.1063, 0.248, 0.8157", \
                        "0.05381, 0.06621, 0.107, 0.2485, 0.8158", \
                        "0.06133, 0.07333, 0.1151, 0.2563, 0.817", \
                        "0.07812, 0.08999, 0.1321, 0.2705, 0.8304");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01435, 0.01438, 0.01452, 0.01478, 0.01494", \
                        "0.01427, 0.01431, 0.01444, 0.01471, 0.01487", \
                        "0.01408, 0.01412, 0.01425, 0.01453, 0.01468", \
                        "0.01362, 0.01365, 0.01379, 0.01406, 0.01422", \
                        "0.01292, 0.01296, 0.01309, 0.01334, 0.01351", \
                        "0.0124, 0.01242, 0.01248, 0.01268, 0.01284", \
                        "0.01272, 0.01269, 0.01267, 0.01275, 0.01283");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03283, 0.03293, 0.03321, 0.03345, 0.03351", \
                        "0.0328, 0.0329, 0.03318, 0.03342, 0.03348", \
                        "0.03274, 0.03285, 0.03313, 0.03338, 0.03344", \
                        "0.03268, 0.03279, 0.03306, 0.03332, 0.03338", \
                        "0.03257, 0.03267, 0.03293, 0.03323, 0.03334", \
                        "0.03247, 0.03255, 0.03277, 0.03312, 0.0333", \
                        "0.03265, 0.03268, 0.03283, 0.03317, 0.03348");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.2247, 0.2391, 0.2845, 0.4303, 0.9761", \
                        "0.2301, 0.2444, 0.2897, 0.4356, 0.9814", \
                        "0.2426, 0.2569, 0.3023, 0.4482, 0.994", \
                        "0.2723, 0.2866, 0.332, 0.4779, 1.024", \
                        "0.3448, 0.359, 0.4041, 0.5497, 1.096", \
                        "0.5151, 0.5296, 0.5744, 0.7189, 1.265", \
                        "0.8118, 0.8301, 0.8821, 1.031, 1.576");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.05589, 0.06731, 0.1119, 0.2992, 1.08", \
                        "0.05579, 0.06767, 0.1119, 0.2992, 1.08", \
                        "0.05586, 0.06688, 0.1118, 0.2992, 1.08", \
                        "0.05526, 0.06725, 0.1118, 0.2991, 1.08", \
                        "0.05602, 0.06668, 0.1113, 0.299, 1.079", \
                        "0.05818, 0.06926, 0.1117, 0.2984, 1.079", \
                        "0.07834, 0.08841, 0.1267, 0.303, 1.081");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.2124, 0.2279, 0.2764, 0.4152, 0.8674", \
                        "0.2168, 0.2323, 0.2809, 0.4197, 0.8719", \
                        "0.2269, 0.2425, 0.291, 0.4299, 0.8821", \
                        "0.2489, 0.2644, 0.3128, 0.4517, 0.904", \
                        "0.2956, 0.3109, 0.3591, 0.4981, 0.9505", \
                        "0.3676, 0.3836, 0.4338, 0.5781, 1.033", \
                        "0.4407, 0.4596, 0.5164, 0.6683, 1.134");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.05332, 0.0656, 0.1067, 0.2483, 0.8157", \
                        "0.05297, 0.06558, 0.1068, 0.2484, 0.8157", \
                        "0.05362, 0.06544, 0.1068, 0.2484, 0.8157", \
                        "0.05295, 0.06528, 0.1067, 0.2483, 0.8157", \
                        "0.0533, 0.06533, 0.1067, 0.2485, 0.8158", \
                        "0.05844, 0.06928, 0.1117, 0.2548, 0.8169", \
                        "0.07335, 0.08421, 0.1253, 0.2653, 0.8294");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01424, 0.01428, 0.01443, 0.01466, 0.01476", \
                        "0.0141, 0.01414, 0.01429, 0.01453, 0.01462", \
                        "0.01387, 0.01391, 0.01406, 0.01431, 0.0144", \
                        "0.01343, 0.01347, 0.01362, 0.01387, 0.01397", \
                        "0.01281, 0.01285, 0.01298, 0.01322, 0.01334", \
                        "0.01235, 0.01236, 0.01243, 0.01262, 0.01275", \
                        "0.01268, 0.01266, 0.01264, 0.01271, 0.01277");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03239, 0.03248, 0.03271, 0.03288, 0.03292", \
                        "0.03234, 0.03243, 0.03266, 0.03284, 0.03288", \
                        "0.03225, 0.03234, 0.03257, 0.03277, 0.03282", \
                        "0.03215, 0.03224, 0.03245, 0.03267, 0.03273", \
                        "0.03206, 0.03213, 0.03233, 0.03258, 0.03269", \
                        "0.03216, 0.03222, 0.0324, 0.03268, 0.03287", \
                        "0.03294, 0.03298, 0.03311, 0.0334, 0.03369");
                }
            }
        }
    }

    cell ("kanaryflop__or4_2") {
        area : 32.53;
        cell_footprint : "kanaryflop__or4";
        cell_leakage_power : 0.04331;
        leakage_power () {
            value : 0.1465;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.1126;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.07992;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.01628;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.07992;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 0.01683;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 0.01591;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 0.01248;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 0.1126;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.0179;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 0.01683;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 0.01268;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 0.01628;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 0.01267;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 0.01247;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.01092;
            when : "A&B&C&D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.006532;
            rise_capacitance : 0.006528;
            fall_capacitance : 0.006535;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.006751");
                }
                fall_power ("scalar") {
                    values ("0.006764");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.006225;
            rise_capacitance : 0.006222;
            fall_capacitance : 0.006228;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.007316");
                }
                fall_power ("scalar") {
                    values ("0.007421");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.00628;
            rise_capacitance : 0.006278;
            fall_capacitance : 0.006283;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.007138");
                }
                fall_power ("scalar") {
                    values ("0.007711");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.006151;
            rise_capacitance : 0.006147;
            fall_capacitance : 0.006154;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.007284");
                }
                fall_power ("scalar") {
                    values ("0.007345");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "A | B | C | D";
            max_capacitance : 0.26;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.2591, 0.2783, 0.3322, 0.4863, 1.041", \
                        "0.2645, 0.2837, 0.3376, 0.4917, 1.047", \
                        "0.2773, 0.2964, 0.3503, 0.5044, 1.06", \
                        "0.3075, 0.3267, 0.3805, 0.5346, 1.09", \
                        "0.3798, 0.3988, 0.4525, 0.6064, 1.161", \
                        "0.5534, 0.5723, 0.6252, 0.778, 1.333", \
                        "0.8718, 0.8964, 0.9597, 1.119, 1.674");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05812, 0.07064, 0.1166, 0.3032, 1.098", \
                        "0.05811, 0.07057, 0.1166, 0.3033, 1.099", \
                        "0.05767, 0.07051, 0.1164, 0.3032, 1.099", \
                        "0.05837, 0.07035, 0.1165, 0.3034, 1.098", \
                        "0.05755, 0.07048, 0.1164, 0.3032, 1.098", \
                        "0.05908, 0.07068, 0.1159, 0.3033, 1.098", \
                        "0.08039, 0.09357, 0.1346, 0.3096, 1.1");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.2583, 0.278, 0.3347, 0.4847, 0.9462", \
                        "0.2629, 0.2827, 0.3394, 0.4894, 0.9508", \
                        "0.2733, 0.293, 0.3498, 0.4998, 0.9612", \
                        "0.2953, 0.3149, 0.3717, 0.5217, 0.9831", \
                        "0.3415, 0.3612, 0.4177, 0.5676, 1.029", \
                        "0.4269, 0.447, 0.505, 0.658, 1.121", \
                        "0.5249, 0.5484, 0.6126, 0.7739, 1.248");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05263, 0.06638, 0.1109, 0.256, 0.8268", \
                        "0.0529, 0.06654, 0.1108, 0.2561, 0.8267", \
                        "0.0524, 0.06635, 0.111, 0.2561, 0.8267", \
                        "0.05218, 0.06649, 0.1111, 0.2562, 0.8267", \
                        "0.05265, 0.06624, 0.1108, 0.2564, 0.8267", \
                        "0.05581, 0.0698, 0.1148, 0.26, 0.8273", \
                        "0.06981, 0.08311, 0.1275, 0.2723, 0.8391");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02097, 0.02101, 0.02122, 0.02175, 0.02209", \
                        "0.02085, 0.02089, 0.0211, 0.02164, 0.02197", \
                        "0.02064, 0.02068, 0.0209, 0.02144, 0.02177", \
                        "0.02026, 0.0203, 0.02051, 0.02105, 0.02138", \
                        "0.01966, 0.0197, 0.01991, 0.02042, 0.02075", \
                        "0.01923, 0.01923, 0.01932, 0.0197, 0.02", \
                        "0.01978, 0.01968, 0.01956, 0.01964, 0.01977");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.0389, 0.03907, 0.03962, 0.04047, 0.04094", \
                        "0.03887, 0.03903, 0.03958, 0.04043, 0.0409", \
                        "0.03879, 0.03896, 0.03951, 0.04037, 0.04084", \
                        "0.03872, 0.03888, 0.03943, 0.04027, 0.04074", \
                        "0.03864, 0.0388, 0.03931, 0.04011, 0.04063", \
                        "0.03873, 0.03883, 0.03924, 0.04, 0.04062", \
                        "0.03954, 0.03955, 0.03977, 0.04043, 0.04125");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.275, 0.2935, 0.3458, 0.4972, 1.05", \
                        "0.2808, 0.2994, 0.3517, 0.5031, 1.056", \
                        "0.2939, 0.3125, 0.3648, 0.5162, 1.069", \
                        "0.3241, 0.3427, 0.3949, 0.5463, 1.099", \
                        "0.3954, 0.4139, 0.4662, 0.6176, 1.17", \
                        "0.5667, 0.5852, 0.6371, 0.7881, 1.341", \
                        "0.8893, 0.9131, 0.9747, 1.132, 1.685");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05649, 0.06825, 0.1138, 0.2999, 1.096", \
                        "0.05613, 0.06861, 0.1135, 0.2999, 1.097", \
                        "0.05573, 0.06859, 0.1136, 0.3, 1.096", \
                        "0.05603, 0.0683, 0.1137, 0.3001, 1.097", \
                        "0.05583, 0.06856, 0.114, 0.3001, 1.096", \
                        "0.05701, 0.06891, 0.1141, 0.3017, 1.096", \
                        "0.0783, 0.09063, 0.1315, 0.307, 1.098");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.283, 0.3027, 0.3595, 0.5093, 0.9706", \
                        "0.2874, 0.3071, 0.3639, 0.5137, 0.975", \
                        "0.298, 0.3177, 0.3744, 0.5243, 0.9856", \
                        "0.3202, 0.3398, 0.3966, 0.5464, 1.008", \
                        "0.3656, 0.3854, 0.4421, 0.5921, 1.053", \
                        "0.4484, 0.4696, 0.5297, 0.6841, 1.147", \
                        "0.5557, 0.5805, 0.6484, 0.8147, 1.291");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05232, 0.06624, 0.1108, 0.2561, 0.8268", \
                        "0.05223, 0.06626, 0.1109, 0.2561, 0.8267", \
                        "0.05196, 0.06618, 0.1107, 0.256, 0.8267", \
                        "0.05219, 0.06605, 0.1108, 0.2561, 0.8268", \
                        "0.05254, 0.06653, 0.1112, 0.2563, 0.8268", \
                        "0.05799, 0.07246, 0.1178, 0.2608, 0.8275", \
                        "0.07154, 0.087, 0.1332, 0.2771, 0.8401");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02154, 0.02157, 0.02177, 0.02228, 0.02263", \
                        "0.02147, 0.0215, 0.0217, 0.02221, 0.02257", \
                        "0.02131, 0.02134, 0.02154, 0.02206, 0.02241", \
                        "0.02091, 0.02094, 0.02114, 0.02166, 0.02201", \
                        "0.02025, 0.02028, 0.02048, 0.02097, 0.02132", \
                        "0.01975, 0.01974, 0.01984, 0.02021, 0.02051", \
                        "0.02028, 0.02018, 0.02006, 0.02012, 0.02026");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.03893, 0.03911, 0.03969, 0.04049, 0.04088", \
                        "0.03891, 0.03908, 0.03967, 0.04047, 0.04086", \
                        "0.03887, 0.03905, 0.03963, 0.04044, 0.04083", \
                        "0.03882, 0.039, 0.03958, 0.04038, 0.04078", \
                        "0.03874, 0.0389, 0.03944, 0.04026, 0.0407", \
                        "0.0387, 0.0388, 0.03923, 0.04004, 0.04061", \
                        "0.03898, 0.03897, 0.0392, 0.03989, 0.04073");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.2772, 0.2958, 0.348, 0.4994, 1.052", \
                        "0.2829, 0.3014, 0.3537, 0.505, 1.058", \
                        "0.2958, 0.3143, 0.3666, 0.518, 1.071", \
                        "0.3259, 0.3444, 0.3966, 0.548, 1.101", \
                        "0.397, 0.4156, 0.4678, 0.6192, 1.172", \
                        "0.5682, 0.5867, 0.6386, 0.7896, 1.343", \
                        "0.8909, 0.9147, 0.9762, 1.134, 1.687");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05646, 0.06862, 0.1136, 0.2998, 1.096", \
                        "0.05631, 0.06844, 0.1137, 0.2998, 1.097", \
                        "0.05597, 0.06838, 0.1136, 0.2999, 1.096", \
                        "0.05576, 0.06826, 0.1135, 0.3001, 1.097", \
                        "0.05609, 0.06822, 0.114, 0.3, 1.096", \
                        "0.05676, 0.06887, 0.1141, 0.3017, 1.096", \
                        "0.07854, 0.09052, 0.1314, 0.3069, 1.098");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.2829, 0.3026, 0.3594, 0.5091, 0.9704", \
                        "0.2873, 0.307, 0.3637, 0.5135, 0.9747", \
                        "0.2978, 0.3175, 0.3742, 0.524, 0.9852", \
                        "0.32, 0.3396, 0.3964, 0.5462, 1.007", \
                        "0.3655, 0.3852, 0.4419, 0.5918, 1.053", \
                        "0.4482, 0.4694, 0.5295, 0.6838, 1.147", \
                        "0.5554, 0.5801, 0.6481, 0.8143, 1.291");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.0523, 0.06621, 0.1109, 0.2561, 0.8268", \
                        "0.05219, 0.06625, 0.1109, 0.2561, 0.8267", \
                        "0.05196, 0.06619, 0.1107, 0.2561, 0.8268", \
                        "0.05219, 0.06604, 0.1108, 0.2561, 0.8268", \
                        "0.0525, 0.0665, 0.1112, 0.2564, 0.8268", \
                        "0.058, 0.07243, 0.1178, 0.2608, 0.8275", \
                        "0.07147, 0.087, 0.1332, 0.2771, 0.8401");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02135, 0.02137, 0.02157, 0.02208, 0.02245", \
                        "0.02128, 0.02131, 0.02151, 0.02203, 0.02239", \
                        "0.02111, 0.02114, 0.02134, 0.02187, 0.02224", \
                        "0.0207, 0.02073, 0.02093, 0.02146, 0.02182", \
                        "0.02005, 0.02008, 0.02027, 0.02077, 0.02113", \
                        "0.01954, 0.01953, 0.01963, 0.02, 0.02031", \
                        "0.02007, 0.01997, 0.01985, 0.01991, 0.02006");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.03911, 0.03929, 0.03986, 0.04062, 0.04097", \
                        "0.03908, 0.03926, 0.03984, 0.04061, 0.04096", \
                        "0.03905, 0.03923, 0.0398, 0.04057, 0.04093", \
                        "0.039, 0.03918, 0.03975, 0.04052, 0.04088", \
                        "0.03892, 0.03908, 0.0396, 0.0404, 0.04081", \
                        "0.03888, 0.03898, 0.0394, 0.04019, 0.04073", \
                        "0.03916, 0.03916, 0.03937, 0.04005, 0.04087");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.2578, 0.2769, 0.3306, 0.4845, 1.039", \
                        "0.2634, 0.2825, 0.3362, 0.4902, 1.045", \
                        "0.2762, 0.2953, 0.349, 0.503, 1.058", \
                        "0.3063, 0.3255, 0.3792, 0.5331, 1.088", \
                        "0.3784, 0.3975, 0.4511, 0.6048, 1.16", \
                        "0.552, 0.5708, 0.6237, 0.7764, 1.331", \
                        "0.87, 0.8947, 0.9578, 1.117, 1.672");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05751, 0.07043, 0.1164, 0.3031, 1.098", \
                        "0.05787, 0.07014, 0.1162, 0.3031, 1.099", \
                        "0.05756, 0.07023, 0.1162, 0.3031, 1.099", \
                        "0.05825, 0.07033, 0.1164, 0.3033, 1.098", \
                        "0.05772, 0.07024, 0.1162, 0.3031, 1.098", \
                        "0.05906, 0.07043, 0.1158, 0.303, 1.098", \
                        "0.08028, 0.09357, 0.1347, 0.3094, 1.1");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.2574, 0.2771, 0.3338, 0.4834, 0.9446", \
                        "0.262, 0.2818, 0.3384, 0.4881, 0.9493", \
                        "0.2724, 0.292, 0.3487, 0.4984, 0.9596", \
                        "0.2944, 0.314, 0.3706, 0.5203, 0.9816", \
                        "0.3405, 0.3602, 0.4166, 0.5662, 1.028", \
                        "0.4256, 0.4457, 0.5036, 0.6564, 1.119", \
                        "0.523, 0.5466, 0.6107, 0.7718, 1.246");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05257, 0.06637, 0.1109, 0.2562, 0.8269", \
                        "0.05285, 0.06642, 0.1109, 0.2562, 0.8267", \
                        "0.05221, 0.06615, 0.111, 0.2562, 0.8268", \
                        "0.05214, 0.06644, 0.1111, 0.2563, 0.8268", \
                        "0.05257, 0.06625, 0.1109, 0.2564, 0.8267", \
                        "0.05597, 0.06984, 0.1149, 0.26, 0.8274", \
                        "0.06975, 0.08312, 0.1274, 0.2721, 0.839");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02121, 0.02124, 0.02146, 0.02196, 0.02226", \
                        "0.0211, 0.02113, 0.02135, 0.02186, 0.02216", \
                        "0.02089, 0.02092, 0.02114, 0.02167, 0.02196", \
                        "0.02049, 0.02053, 0.02075, 0.02127, 0.02157", \
                        "0.01988, 0.01992, 0.02014, 0.02063, 0.02094", \
                        "0.01945, 0.01944, 0.01954, 0.01991, 0.02019", \
                        "0.01998, 0.01988, 0.01977, 0.01984, 0.01996");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.03877, 0.03894, 0.03946, 0.04013, 0.04045", \
                        "0.03873, 0.0389, 0.03942, 0.0401, 0.04042", \
                        "0.03866, 0.03882, 0.03934, 0.04004, 0.04036", \
                        "0.03858, 0.03874, 0.03925, 0.03995, 0.04028", \
                        "0.03848, 0.03864, 0.03911, 0.0398, 0.04019", \
                        "0.03855, 0.03865, 0.03903, 0.03972, 0.04025", \
                        "0.03934, 0.03934, 0.03956, 0.04018, 0.04095");
                }
            }
        }
    }
}
