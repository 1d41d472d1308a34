library ("kanaryflop__ff_n40C_1v95") {
    /* kanaryflop: characterised by kanaryflop.libchar from ngspice runs on each cell's R+C extracted layout, 
       sky130.lib.spice corner ff, -40 C, 1.95 V. */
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
    nom_temperature : -40;
    nom_voltage : 1.95;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40;
        voltage : 1.95;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.95);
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
        cell_leakage_power : 0.1041;
        leakage_power () {
            value : 0.3008;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.4034;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.2308;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.008282;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.2308;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 0.008553;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 0.004936;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 0.007096;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 0.4034;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.01217;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 0.008551;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 0.01052;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 0.008285;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 0.01052;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 0.007096;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.01014;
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
            capacitance : 0.005534;
            rise_capacitance : 0.005549;
            fall_capacitance : 0.005518;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.00848");
                }
                fall_power ("scalar") {
                    values ("0.008475");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.005849;
            rise_capacitance : 0.005865;
            fall_capacitance : 0.005834;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.01011");
                }
                fall_power ("scalar") {
                    values ("0.01018");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.005762;
            rise_capacitance : 0.005779;
            fall_capacitance : 0.005745;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.009638");
                }
                fall_power ("scalar") {
                    values ("0.01003");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.005911;
            rise_capacitance : 0.005927;
            fall_capacitance : 0.005896;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.009498");
                }
                fall_power ("scalar") {
                    values ("0.009498");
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
                    values("0.08038, 0.08617, 0.1054, 0.1732, 0.4361", \
                        "0.08381, 0.08964, 0.1089, 0.1767, 0.4396", \
                        "0.09239, 0.09817, 0.1174, 0.1851, 0.448", \
                        "0.1144, 0.12, 0.1389, 0.2063, 0.4692", \
                        "0.1488, 0.1554, 0.1754, 0.2426, 0.5052", \
                        "0.1868, 0.1946, 0.2179, 0.2862, 0.5486", \
                        "0.2272, 0.2365, 0.2651, 0.3396, 0.6024");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.02254, 0.02811, 0.05055, 0.1478, 0.5482", \
                        "0.0226, 0.02799, 0.05056, 0.1478, 0.5482", \
                        "0.02224, 0.02787, 0.05046, 0.1479, 0.5482", \
                        "0.02223, 0.02743, 0.05016, 0.1475, 0.5482", \
                        "0.02705, 0.03234, 0.05291, 0.1481, 0.5486", \
                        "0.03376, 0.03991, 0.06007, 0.1501, 0.5486", \
                        "0.04399, 0.05138, 0.07435, 0.1578, 0.5508");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.06973, 0.07545, 0.09373, 0.1477, 0.3248", \
                        "0.07348, 0.07917, 0.09747, 0.1514, 0.3286", \
                        "0.08225, 0.08791, 0.1061, 0.1601, 0.3372", \
                        "0.1011, 0.1068, 0.125, 0.1789, 0.356", \
                        "0.1279, 0.134, 0.1531, 0.2084, 0.3872", \
                        "0.1617, 0.1688, 0.1909, 0.2505, 0.4317", \
                        "0.2066, 0.2152, 0.2428, 0.3159, 0.5063");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01918, 0.02397, 0.04028, 0.09546, 0.312", \
                        "0.01928, 0.02407, 0.04033, 0.09546, 0.312", \
                        "0.01917, 0.02394, 0.04022, 0.09543, 0.3121", \
                        "0.01953, 0.0243, 0.04039, 0.09555, 0.3121", \
                        "0.02269, 0.02716, 0.04277, 0.09822, 0.3132", \
                        "0.02886, 0.03394, 0.05059, 0.1035, 0.3173", \
                        "0.04203, 0.04786, 0.06769, 0.1237, 0.3243");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01857, 0.01853, 0.01856, 0.01889, 0.01922", \
                        "0.01829, 0.01825, 0.01828, 0.01861, 0.01894", \
                        "0.01783, 0.0178, 0.01784, 0.01816, 0.01851", \
                        "0.01757, 0.01751, 0.01746, 0.01766, 0.01803", \
                        "0.01865, 0.01852, 0.01826, 0.01815, 0.01839", \
                        "0.02353, 0.02328, 0.02275, 0.02219, 0.02205", \
                        "0.04025, 0.03981, 0.03874, 0.03696, 0.0353");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.04355, 0.0436, 0.04384, 0.04415, 0.04429", \
                        "0.04342, 0.04347, 0.0437, 0.04401, 0.04415", \
                        "0.04338, 0.04342, 0.04363, 0.04393, 0.04408", \
                        "0.04384, 0.04385, 0.04399, 0.04427, 0.04444", \
                        "0.04571, 0.04564, 0.04567, 0.04586, 0.04599", \
                        "0.05147, 0.05116, 0.05088, 0.05088, 0.05089", \
                        "0.06929, 0.06855, 0.06726, 0.06663, 0.06636");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.08903, 0.09464, 0.1133, 0.1803, 0.4427", \
                        "0.09248, 0.09808, 0.1168, 0.1837, 0.4461", \
                        "0.1005, 0.1061, 0.1248, 0.1917, 0.4542", \
                        "0.1212, 0.1268, 0.1453, 0.2121, 0.4745", \
                        "0.1566, 0.1628, 0.1824, 0.249, 0.5112", \
                        "0.1953, 0.2028, 0.2254, 0.293, 0.555", \
                        "0.2352, 0.2442, 0.2717, 0.3441, 0.606");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.0219, 0.02718, 0.04958, 0.1468, 0.5478", \
                        "0.02176, 0.02721, 0.04955, 0.1468, 0.5478", \
                        "0.02196, 0.02724, 0.04957, 0.1468, 0.5478", \
                        "0.02185, 0.02703, 0.04946, 0.1468, 0.5479", \
                        "0.0261, 0.03127, 0.05201, 0.1476, 0.5482", \
                        "0.03255, 0.03873, 0.05858, 0.149, 0.5484", \
                        "0.04208, 0.04927, 0.07135, 0.1554, 0.5503");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.07892, 0.08458, 0.1027, 0.1564, 0.3334", \
                        "0.08299, 0.08865, 0.1068, 0.1605, 0.3375", \
                        "0.09171, 0.09736, 0.1155, 0.1692, 0.3462", \
                        "0.1085, 0.1144, 0.1329, 0.187, 0.3642", \
                        "0.134, 0.1403, 0.1602, 0.2169, 0.396", \
                        "0.1709, 0.1782, 0.2015, 0.2634, 0.4459", \
                        "0.2299, 0.2389, 0.267, 0.3419, 0.5335");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01907, 0.02382, 0.04011, 0.09543, 0.312", \
                        "0.01898, 0.02378, 0.04013, 0.09541, 0.3121", \
                        "0.01896, 0.02378, 0.04013, 0.09542, 0.3121", \
                        "0.02015, 0.02485, 0.04096, 0.09589, 0.3121", \
                        "0.02328, 0.02787, 0.04439, 0.09961, 0.3133", \
                        "0.02995, 0.03534, 0.05303, 0.1064, 0.3178", \
                        "0.0414, 0.04807, 0.06891, 0.126, 0.3249");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.0186, 0.01855, 0.01855, 0.01885, 0.01918", \
                        "0.01835, 0.0183, 0.0183, 0.01859, 0.01892", \
                        "0.01784, 0.0178, 0.01781, 0.01809, 0.01843", \
                        "0.01739, 0.01734, 0.01729, 0.01748, 0.01783", \
                        "0.01838, 0.01824, 0.01798, 0.01786, 0.01808", \
                        "0.023, 0.02277, 0.02225, 0.02169, 0.02155", \
                        "0.0378, 0.03739, 0.03642, 0.03497, 0.03358");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.04436, 0.04441, 0.0446, 0.04475, 0.04478", \
                        "0.04432, 0.04437, 0.04456, 0.04471, 0.04474", \
                        "0.04421, 0.04426, 0.04444, 0.04461, 0.04464", \
                        "0.04414, 0.04416, 0.04432, 0.04453, 0.04459", \
                        "0.04485, 0.04476, 0.0448, 0.045, 0.04509", \
                        "0.04934, 0.04899, 0.04864, 0.04864, 0.0487", \
                        "0.06457, 0.06382, 0.06251, 0.0619, 0.06173");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.08753, 0.09313, 0.1118, 0.1787, 0.4411", \
                        "0.09103, 0.09663, 0.1153, 0.1822, 0.4446", \
                        "0.09914, 0.1047, 0.1234, 0.1903, 0.4527", \
                        "0.1198, 0.1254, 0.1439, 0.2106, 0.4731", \
                        "0.1551, 0.1613, 0.1809, 0.2475, 0.5097", \
                        "0.1937, 0.2012, 0.2238, 0.2914, 0.5534", \
                        "0.2335, 0.2425, 0.27, 0.3424, 0.6044");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.02169, 0.02699, 0.04947, 0.1467, 0.5478", \
                        "0.02178, 0.02722, 0.04949, 0.1468, 0.5478", \
                        "0.02189, 0.02698, 0.04954, 0.1468, 0.5478", \
                        "0.0218, 0.02696, 0.04944, 0.1467, 0.5478", \
                        "0.02619, 0.03127, 0.0519, 0.1476, 0.5482", \
                        "0.03282, 0.03841, 0.05856, 0.1491, 0.5483", \
                        "0.04212, 0.04926, 0.07123, 0.1553, 0.5501");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.07877, 0.08441, 0.1025, 0.1561, 0.333", \
                        "0.0828, 0.08845, 0.1065, 0.1601, 0.3371", \
                        "0.0915, 0.09713, 0.1152, 0.1688, 0.3458", \
                        "0.1083, 0.1141, 0.1325, 0.1866, 0.3637", \
                        "0.1334, 0.1397, 0.1596, 0.2163, 0.3952", \
                        "0.1698, 0.1771, 0.2004, 0.2623, 0.4447", \
                        "0.2285, 0.2373, 0.2655, 0.3403, 0.5319");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01903, 0.02378, 0.04012, 0.09545, 0.3121", \
                        "0.01896, 0.02373, 0.04013, 0.09543, 0.3121", \
                        "0.01893, 0.02373, 0.04012, 0.09545, 0.3121", \
                        "0.02015, 0.02485, 0.04097, 0.0959, 0.3122", \
                        "0.02326, 0.02782, 0.04443, 0.09961, 0.3133", \
                        "0.02984, 0.03535, 0.0531, 0.1064, 0.3178", \
                        "0.04132, 0.04798, 0.06884, 0.1259, 0.3248");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01856, 0.01852, 0.01852, 0.01881, 0.01912", \
                        "0.01832, 0.01827, 0.01827, 0.01856, 0.01888", \
                        "0.01781, 0.01777, 0.01777, 0.01806, 0.01838", \
                        "0.01737, 0.01731, 0.01726, 0.01745, 0.0178", \
                        "0.01835, 0.01822, 0.01796, 0.01784, 0.01806", \
                        "0.023, 0.02277, 0.02225, 0.02169, 0.02154", \
                        "0.03779, 0.03738, 0.03641, 0.03499, 0.0336");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.04443, 0.04448, 0.04462, 0.04466, 0.04461", \
                        "0.04439, 0.04443, 0.04457, 0.04461, 0.04456", \
                        "0.04428, 0.04431, 0.04445, 0.04452, 0.04448", \
                        "0.04418, 0.04419, 0.04432, 0.04445, 0.04445", \
                        "0.04484, 0.04475, 0.04477, 0.04492, 0.04496", \
                        "0.04927, 0.04892, 0.04856, 0.04854, 0.04856", \
                        "0.06444, 0.06369, 0.06239, 0.06177, 0.06156");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.08267, 0.08847, 0.1077, 0.1754, 0.4382", \
                        "0.08604, 0.09187, 0.1111, 0.1788, 0.4415", \
                        "0.09436, 0.1002, 0.1194, 0.187, 0.4498", \
                        "0.116, 0.1217, 0.1406, 0.2079, 0.4707", \
                        "0.1504, 0.1569, 0.177, 0.2441, 0.5066", \
                        "0.1881, 0.1959, 0.2192, 0.2875, 0.5498", \
                        "0.2281, 0.2374, 0.2661, 0.3409, 0.6044");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.02268, 0.02789, 0.05045, 0.1477, 0.5481", \
                        "0.02252, 0.02802, 0.05051, 0.1476, 0.5481", \
                        "0.02244, 0.02792, 0.05048, 0.1477, 0.5481", \
                        "0.02228, 0.02771, 0.05012, 0.1474, 0.5481", \
                        "0.02697, 0.03235, 0.05294, 0.1481, 0.5484", \
                        "0.03376, 0.04001, 0.06006, 0.15, 0.5485", \
                        "0.04404, 0.05141, 0.0744, 0.1583, 0.5512");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.06982, 0.07546, 0.09345, 0.147, 0.324", \
                        "0.07358, 0.07919, 0.09721, 0.1508, 0.3278", \
                        "0.08236, 0.08794, 0.1059, 0.1595, 0.3364", \
                        "0.1011, 0.1067, 0.1248, 0.1784, 0.3553", \
                        "0.1277, 0.1338, 0.1528, 0.2079, 0.3864", \
                        "0.1614, 0.1684, 0.1905, 0.2499, 0.4309", \
                        "0.2059, 0.2146, 0.2422, 0.3152, 0.5055");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01907, 0.02387, 0.0403, 0.09556, 0.3121", \
                        "0.01915, 0.02398, 0.04032, 0.09556, 0.3121", \
                        "0.01909, 0.02387, 0.04022, 0.0955, 0.3121", \
                        "0.01951, 0.0243, 0.04039, 0.09558, 0.3121", \
                        "0.02264, 0.02713, 0.04276, 0.09811, 0.3132", \
                        "0.02874, 0.03392, 0.05055, 0.1033, 0.3171", \
                        "0.04196, 0.0479, 0.06772, 0.1236, 0.3242");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01848, 0.01844, 0.01846, 0.01875, 0.01898", \
                        "0.01819, 0.01815, 0.01817, 0.01846, 0.01869", \
                        "0.01768, 0.01765, 0.01768, 0.01797, 0.01822", \
                        "0.01734, 0.01728, 0.01723, 0.01741, 0.0177", \
                        "0.01835, 0.01821, 0.01795, 0.01783, 0.01803", \
                        "0.02315, 0.02292, 0.02241, 0.02186, 0.02171", \
                        "0.03978, 0.03935, 0.03838, 0.03698, 0.03561");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.0438, 0.04382, 0.04386, 0.0438, 0.04371", \
                        "0.0437, 0.04371, 0.04376, 0.04371, 0.04363", \
                        "0.04367, 0.04367, 0.04371, 0.0437, 0.04363", \
                        "0.04408, 0.04407, 0.04411, 0.04416, 0.04412", \
                        "0.04593, 0.04585, 0.04583, 0.04588, 0.04586", \
                        "0.05166, 0.05137, 0.05108, 0.05102, 0.05097", \
                        "0.06952, 0.06879, 0.06752, 0.06688, 0.06662");
                }
            }
        }
    }

    cell ("kanaryflop__or4_2") {
        area : 32.53;
        cell_footprint : "kanaryflop__or4";
        cell_leakage_power : 0.1229;
        leakage_power () {
            value : 0.6016;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.4034;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.2309;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.008295;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.2309;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 0.008574;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 0.004951;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 0.007113;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 0.4034;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.01219;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 0.008561;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 0.01053;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 0.008295;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 0.01054;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 0.007105;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.01015;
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
            capacitance : 0.005973;
            rise_capacitance : 0.005989;
            fall_capacitance : 0.005957;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.008546");
                }
                fall_power ("scalar") {
                    values ("0.008542");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.005674;
            rise_capacitance : 0.00569;
            fall_capacitance : 0.005657;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.009388");
                }
                fall_power ("scalar") {
                    values ("0.009467");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.005731;
            rise_capacitance : 0.005745;
            fall_capacitance : 0.005716;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.009239");
                }
                fall_power ("scalar") {
                    values ("0.009629");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.005592;
            rise_capacitance : 0.005608;
            fall_capacitance : 0.005576;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.009154");
                }
                fall_power ("scalar") {
                    values ("0.009157");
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
                    values("0.09667, 0.1042, 0.1262, 0.197, 0.4685", \
                        "0.1001, 0.1076, 0.1296, 0.2004, 0.4719", \
                        "0.1084, 0.1159, 0.1379, 0.2087, 0.4803", \
                        "0.1297, 0.1371, 0.1588, 0.2295, 0.501", \
                        "0.1701, 0.1783, 0.2015, 0.2721, 0.5431", \
                        "0.2162, 0.2257, 0.2532, 0.3264, 0.5972", \
                        "0.2669, 0.2777, 0.3107, 0.3924, 0.6633");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02266, 0.0291, 0.05209, 0.152, 0.5713", \
                        "0.02281, 0.02909, 0.05214, 0.152, 0.5713", \
                        "0.02277, 0.02899, 0.05208, 0.1519, 0.5713", \
                        "0.02237, 0.02855, 0.05192, 0.1518, 0.5713", \
                        "0.0264, 0.03296, 0.05513, 0.1529, 0.5714", \
                        "0.03354, 0.04128, 0.06447, 0.1563, 0.5717", \
                        "0.0446, 0.05304, 0.08012, 0.1663, 0.5744");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.08516, 0.09212, 0.1133, 0.1718, 0.3542", \
                        "0.08904, 0.09601, 0.1172, 0.1757, 0.3581", \
                        "0.09762, 0.1046, 0.1257, 0.1842, 0.3666", \
                        "0.1169, 0.1237, 0.1447, 0.2031, 0.3855", \
                        "0.1486, 0.1559, 0.1778, 0.2375, 0.4208", \
                        "0.1901, 0.1984, 0.2231, 0.2869, 0.4733", \
                        "0.2472, 0.2572, 0.287, 0.3632, 0.558");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.01969, 0.02518, 0.04301, 0.1004, 0.321", \
                        "0.01977, 0.02521, 0.04304, 0.1004, 0.321", \
                        "0.01967, 0.02516, 0.04299, 0.1004, 0.321", \
                        "0.01964, 0.02503, 0.04284, 0.1004, 0.3211", \
                        "0.02282, 0.0281, 0.04532, 0.1027, 0.3217", \
                        "0.029, 0.0349, 0.0529, 0.1082, 0.3261", \
                        "0.04248, 0.04871, 0.06923, 0.127, 0.333");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02862, 0.02834, 0.02803, 0.02832, 0.02882", \
                        "0.02834, 0.02807, 0.02776, 0.02806, 0.02857", \
                        "0.02788, 0.02761, 0.02732, 0.02762, 0.02814", \
                        "0.02748, 0.02722, 0.02688, 0.02705, 0.02759", \
                        "0.02947, 0.02898, 0.02815, 0.02762, 0.02786", \
                        "0.0357, 0.03487, 0.03337, 0.03181, 0.03119", \
                        "0.05448, 0.05306, 0.05045, 0.04694, 0.04371");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05535, 0.05494, 0.05504, 0.05562, 0.05593", \
                        "0.05528, 0.05487, 0.05496, 0.05553, 0.05585", \
                        "0.05523, 0.05483, 0.0549, 0.05546, 0.05578", \
                        "0.05553, 0.05512, 0.05512, 0.05566, 0.05602", \
                        "0.05786, 0.05712, 0.05668, 0.05702, 0.05736", \
                        "0.06477, 0.06342, 0.06188, 0.06168, 0.06186", \
                        "0.08498, 0.0828, 0.07877, 0.07687, 0.07648");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.1011, 0.1084, 0.1299, 0.1999, 0.471", \
                        "0.1046, 0.1118, 0.1334, 0.2034, 0.4745", \
                        "0.1128, 0.1201, 0.1416, 0.2117, 0.4828", \
                        "0.1333, 0.1406, 0.162, 0.232, 0.5031", \
                        "0.1739, 0.1819, 0.2046, 0.2747, 0.5454", \
                        "0.2208, 0.2301, 0.257, 0.3295, 0.6001", \
                        "0.2715, 0.2821, 0.3142, 0.3943, 0.6645");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02208, 0.02836, 0.05125, 0.1511, 0.5709", \
                        "0.0222, 0.02832, 0.05123, 0.1511, 0.5709", \
                        "0.02206, 0.02835, 0.05123, 0.1511, 0.5709", \
                        "0.02196, 0.02822, 0.05108, 0.151, 0.5709", \
                        "0.02575, 0.03219, 0.0542, 0.1522, 0.5711", \
                        "0.03319, 0.04032, 0.06319, 0.1555, 0.5714", \
                        "0.04333, 0.0514, 0.07794, 0.1641, 0.5737");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.09372, 0.1007, 0.1218, 0.1802, 0.3625", \
                        "0.09786, 0.1048, 0.126, 0.1844, 0.3667", \
                        "0.1066, 0.1135, 0.1347, 0.1931, 0.3754", \
                        "0.125, 0.1319, 0.1531, 0.2117, 0.394", \
                        "0.1554, 0.1629, 0.1853, 0.2462, 0.4298", \
                        "0.2008, 0.2093, 0.2347, 0.3006, 0.4883", \
                        "0.2717, 0.2818, 0.312, 0.3898, 0.5862");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.01962, 0.02507, 0.04294, 0.1004, 0.3211", \
                        "0.01966, 0.02511, 0.04293, 0.1004, 0.321", \
                        "0.01967, 0.02503, 0.04293, 0.1004, 0.321", \
                        "0.02014, 0.02546, 0.04324, 0.1006, 0.3211", \
                        "0.02286, 0.02848, 0.04653, 0.1038, 0.3219", \
                        "0.02992, 0.03569, 0.05469, 0.1109, 0.3267", \
                        "0.04199, 0.04865, 0.07015, 0.1293, 0.3339");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02935, 0.02907, 0.02874, 0.029, 0.02951", \
                        "0.02911, 0.02884, 0.02852, 0.02878, 0.02931", \
                        "0.02868, 0.02841, 0.0281, 0.02835, 0.02888", \
                        "0.0282, 0.02793, 0.02759, 0.02774, 0.02828", \
                        "0.03009, 0.02962, 0.0288, 0.02825, 0.02849", \
                        "0.03626, 0.03546, 0.03398, 0.0324, 0.03177", \
                        "0.05363, 0.05228, 0.04979, 0.04655, 0.04346");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05538, 0.055, 0.0551, 0.05556, 0.05575", \
                        "0.0553, 0.05492, 0.05502, 0.05549, 0.05569", \
                        "0.0552, 0.05481, 0.0549, 0.05538, 0.05558", \
                        "0.05519, 0.05474, 0.05474, 0.05523, 0.05549", \
                        "0.0564, 0.05562, 0.05515, 0.05551, 0.05583", \
                        "0.06201, 0.06059, 0.05888, 0.05864, 0.05887", \
                        "0.07937, 0.07718, 0.07309, 0.07116, 0.07086");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.103, 0.1102, 0.1317, 0.2018, 0.4728", \
                        "0.1064, 0.1136, 0.1351, 0.2052, 0.4763", \
                        "0.1145, 0.1218, 0.1433, 0.2133, 0.4844", \
                        "0.1349, 0.1421, 0.1635, 0.2336, 0.5046", \
                        "0.1754, 0.1834, 0.2062, 0.2762, 0.5469", \
                        "0.2222, 0.2315, 0.2584, 0.331, 0.6015", \
                        "0.2728, 0.2833, 0.3155, 0.3956, 0.6658");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.0222, 0.02831, 0.05118, 0.1511, 0.5709", \
                        "0.02209, 0.02833, 0.05122, 0.1511, 0.5709", \
                        "0.02213, 0.02824, 0.05123, 0.1511, 0.5709", \
                        "0.02196, 0.02809, 0.05126, 0.151, 0.5709", \
                        "0.02567, 0.03209, 0.05415, 0.1521, 0.5711", \
                        "0.03306, 0.04022, 0.06304, 0.1555, 0.5714", \
                        "0.0434, 0.05143, 0.07805, 0.164, 0.5736");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.09381, 0.1008, 0.1219, 0.1803, 0.3625", \
                        "0.09792, 0.1049, 0.126, 0.1844, 0.3666", \
                        "0.1066, 0.1136, 0.1347, 0.1931, 0.3753", \
                        "0.125, 0.132, 0.1531, 0.2116, 0.3939", \
                        "0.1555, 0.1629, 0.1853, 0.2462, 0.4298", \
                        "0.2009, 0.2094, 0.2348, 0.3007, 0.4884", \
                        "0.272, 0.282, 0.3123, 0.3901, 0.5864");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.01959, 0.02504, 0.04293, 0.1004, 0.3211", \
                        "0.01963, 0.02509, 0.04292, 0.1004, 0.321", \
                        "0.01965, 0.025, 0.04292, 0.1004, 0.321", \
                        "0.02013, 0.02544, 0.04321, 0.1006, 0.3211", \
                        "0.02285, 0.02846, 0.04651, 0.1038, 0.3219", \
                        "0.02988, 0.03566, 0.05466, 0.1108, 0.3267", \
                        "0.04196, 0.04863, 0.07015, 0.1293, 0.3339");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02906, 0.02879, 0.02846, 0.02872, 0.02925", \
                        "0.02881, 0.02854, 0.02822, 0.02849, 0.02903", \
                        "0.02837, 0.02809, 0.02778, 0.02804, 0.02858", \
                        "0.02785, 0.02758, 0.02724, 0.0274, 0.02796", \
                        "0.02972, 0.02925, 0.02843, 0.02789, 0.02813", \
                        "0.03586, 0.03506, 0.03358, 0.03201, 0.03138", \
                        "0.05319, 0.05184, 0.04935, 0.04613, 0.04305");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05561, 0.05523, 0.0553, 0.05567, 0.0558", \
                        "0.05554, 0.05516, 0.05524, 0.05562, 0.05576", \
                        "0.05545, 0.05506, 0.05513, 0.05551, 0.05566", \
                        "0.05543, 0.05498, 0.05495, 0.05537, 0.05557", \
                        "0.05664, 0.05587, 0.05538, 0.0557, 0.05596", \
                        "0.06228, 0.06087, 0.05917, 0.0589, 0.05908", \
                        "0.07971, 0.07751, 0.07343, 0.07149, 0.07116");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.09552, 0.103, 0.125, 0.1958, 0.4672", \
                        "0.09902, 0.1065, 0.1285, 0.1993, 0.4707", \
                        "0.1073, 0.1148, 0.1368, 0.2075, 0.479", \
                        "0.1285, 0.1358, 0.1576, 0.2282, 0.4997", \
                        "0.1687, 0.1769, 0.2001, 0.2706, 0.5417", \
                        "0.2146, 0.2241, 0.2516, 0.3248, 0.5956", \
                        "0.2652, 0.276, 0.309, 0.391, 0.6624");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02268, 0.02899, 0.05211, 0.1519, 0.5712", \
                        "0.02267, 0.02885, 0.05201, 0.1519, 0.5712", \
                        "0.02254, 0.02894, 0.05199, 0.1519, 0.5713", \
                        "0.02225, 0.02862, 0.05186, 0.1517, 0.5713", \
                        "0.02649, 0.03294, 0.05495, 0.1529, 0.5713", \
                        "0.03374, 0.04133, 0.06422, 0.1563, 0.5716", \
                        "0.04468, 0.05304, 0.08021, 0.1668, 0.5747");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.08489, 0.09183, 0.1129, 0.1712, 0.3535", \
                        "0.08871, 0.09565, 0.1167, 0.1751, 0.3573", \
                        "0.09719, 0.1041, 0.1252, 0.1835, 0.3657", \
                        "0.1163, 0.1231, 0.144, 0.2022, 0.3845", \
                        "0.1476, 0.1549, 0.1767, 0.2363, 0.4195", \
                        "0.1884, 0.1966, 0.2213, 0.2851, 0.4714", \
                        "0.2448, 0.2548, 0.2845, 0.3606, 0.5553");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.01962, 0.02506, 0.04294, 0.1005, 0.3211", \
                        "0.01969, 0.02513, 0.04299, 0.1005, 0.3211", \
                        "0.01961, 0.02502, 0.04296, 0.1004, 0.321", \
                        "0.01954, 0.025, 0.0428, 0.1004, 0.321", \
                        "0.02279, 0.02806, 0.04531, 0.1026, 0.3216", \
                        "0.02919, 0.03489, 0.05286, 0.1082, 0.326", \
                        "0.04238, 0.04847, 0.06912, 0.1269, 0.3329");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02895, 0.02868, 0.02837, 0.02865, 0.0291", \
                        "0.02871, 0.02843, 0.02813, 0.02841, 0.02886", \
                        "0.02824, 0.02797, 0.02768, 0.02796, 0.02843", \
                        "0.02782, 0.02756, 0.02722, 0.02738, 0.02788", \
                        "0.02977, 0.02929, 0.02846, 0.02793, 0.02815", \
                        "0.03598, 0.03516, 0.03368, 0.03213, 0.03151", \
                        "0.05479, 0.05338, 0.05086, 0.04766, 0.04462");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.05515, 0.05475, 0.05473, 0.05496, 0.05503", \
                        "0.05505, 0.05465, 0.05462, 0.05486, 0.05493", \
                        "0.05496, 0.05455, 0.05451, 0.05476, 0.05485", \
                        "0.05517, 0.05475, 0.05466, 0.05496, 0.05512", \
                        "0.05741, 0.05667, 0.0562, 0.05639, 0.05658", \
                        "0.06422, 0.06288, 0.06135, 0.06109, 0.0612", \
                        "0.08434, 0.08215, 0.07815, 0.07625, 0.07587");
                }
            }
        }
    }
}
