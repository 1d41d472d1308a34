library ("kanaryflop__tt_025C_1v80") {
    /* kanaryflop: characterised by kanaryflop.libchar from ngspice runs on each cell's R+C extracted layout, 
       sky130.lib.spice corner tt, 25 C, 1.8 V. */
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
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
        cell_leakage_power : 0.0737;
        leakage_power () {
            value : 0.2081;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.2863;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.173;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.005463;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.173;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 0.005534;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 0.004422;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 0.003428;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 0.2863;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.006647;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 0.005533;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 0.00442;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 0.005465;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 0.004421;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 0.003429;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.003774;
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
            capacitance : 0.005802;
            rise_capacitance : 0.005821;
            fall_capacitance : 0.005783;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.007871");
                }
                fall_power ("scalar") {
                    values ("0.007867");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.006116;
            rise_capacitance : 0.006135;
            fall_capacitance : 0.006097;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.009252");
                }
                fall_power ("scalar") {
                    values ("0.009331");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.006028;
            rise_capacitance : 0.006049;
            fall_capacitance : 0.006007;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.008816");
                }
                fall_power ("scalar") {
                    values ("0.009308");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00618;
            rise_capacitance : 0.006199;
            fall_capacitance : 0.00616;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.008825");
                }
                fall_power ("scalar") {
                    values ("0.008838");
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
                    values("0.121, 0.1295, 0.1572, 0.251, 0.609", \
                        "0.1254, 0.1339, 0.1616, 0.2555, 0.6134", \
                        "0.1358, 0.1443, 0.1719, 0.2658, 0.6238", \
                        "0.1614, 0.1698, 0.1974, 0.291, 0.649", \
                        "0.2215, 0.23, 0.2572, 0.3501, 0.7079", \
                        "0.3142, 0.3244, 0.3545, 0.4483, 0.8061", \
                        "0.4436, 0.4566, 0.4935, 0.5914, 0.9493");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03272, 0.04013, 0.07029, 0.1986, 0.7275", \
                        "0.03265, 0.04005, 0.07029, 0.1985, 0.7275", \
                        "0.03237, 0.03987, 0.07026, 0.1985, 0.7275", \
                        "0.03207, 0.03995, 0.07005, 0.1983, 0.7279", \
                        "0.03369, 0.04077, 0.07, 0.1984, 0.7279", \
                        "0.04295, 0.05011, 0.0764, 0.1994, 0.7275", \
                        "0.05697, 0.06449, 0.09023, 0.2044, 0.7298");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.1143, 0.1229, 0.1501, 0.2289, 0.4838", \
                        "0.1185, 0.1271, 0.1543, 0.2332, 0.4881", \
                        "0.1279, 0.1365, 0.1637, 0.2425, 0.4974", \
                        "0.1489, 0.1574, 0.1844, 0.2632, 0.5181", \
                        "0.1877, 0.1964, 0.2239, 0.3038, 0.5592", \
                        "0.2359, 0.2458, 0.2758, 0.3587, 0.6192", \
                        "0.2803, 0.2926, 0.3298, 0.424, 0.6899");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.0291, 0.03584, 0.05923, 0.1385, 0.4502", \
                        "0.02922, 0.03593, 0.05924, 0.1385, 0.4503", \
                        "0.02906, 0.03569, 0.05923, 0.1385, 0.4503", \
                        "0.0288, 0.03564, 0.05911, 0.1386, 0.4502", \
                        "0.03034, 0.03704, 0.06078, 0.14, 0.4505", \
                        "0.03644, 0.04328, 0.06621, 0.145, 0.4556", \
                        "0.04923, 0.05732, 0.08292, 0.1591, 0.4611");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01681, 0.01683, 0.01697, 0.01734, 0.01761", \
                        "0.01658, 0.01661, 0.01675, 0.01713, 0.01741", \
                        "0.01623, 0.01625, 0.0164, 0.01677, 0.01705", \
                        "0.01566, 0.01569, 0.01583, 0.01618, 0.01648", \
                        "0.01532, 0.01531, 0.01535, 0.01559, 0.01591", \
                        "0.01604, 0.01598, 0.01589, 0.01595, 0.01617", \
                        "0.01977, 0.01964, 0.01936, 0.01911, 0.01887");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03887, 0.03897, 0.03927, 0.03964, 0.03982", \
                        "0.03879, 0.03889, 0.03919, 0.03958, 0.03976", \
                        "0.03868, 0.03877, 0.03906, 0.03944, 0.03962", \
                        "0.03864, 0.03872, 0.03897, 0.03934, 0.03954", \
                        "0.03896, 0.03902, 0.03922, 0.03956, 0.0398", \
                        "0.04035, 0.04036, 0.04048, 0.04077, 0.04101", \
                        "0.04467, 0.04455, 0.04447, 0.04462, 0.04481");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.1339, 0.142, 0.1687, 0.261, 0.6178", \
                        "0.1383, 0.1464, 0.1732, 0.2654, 0.6222", \
                        "0.1485, 0.1566, 0.1833, 0.2756, 0.6324", \
                        "0.1731, 0.1813, 0.208, 0.3001, 0.657", \
                        "0.2321, 0.2403, 0.2669, 0.3587, 0.7156", \
                        "0.3268, 0.3366, 0.3659, 0.4586, 0.8157", \
                        "0.4587, 0.4712, 0.5067, 0.6031, 0.9601");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03154, 0.03896, 0.06854, 0.1966, 0.7265", \
                        "0.03141, 0.03869, 0.06851, 0.1966, 0.7265", \
                        "0.03107, 0.03869, 0.06841, 0.1966, 0.7265", \
                        "0.03176, 0.03855, 0.06844, 0.1965, 0.7268", \
                        "0.03292, 0.03961, 0.06852, 0.1966, 0.7269", \
                        "0.04121, 0.04832, 0.07455, 0.1979, 0.7268", \
                        "0.05458, 0.06264, 0.08761, 0.2023, 0.7284");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.1291, 0.1376, 0.1647, 0.2432, 0.4979", \
                        "0.1335, 0.1421, 0.1691, 0.2476, 0.5023", \
                        "0.1433, 0.1518, 0.1788, 0.2573, 0.5121", \
                        "0.1635, 0.1721, 0.1992, 0.2778, 0.5325", \
                        "0.1991, 0.2082, 0.2369, 0.3175, 0.573", \
                        "0.2475, 0.2579, 0.2897, 0.3757, 0.637", \
                        "0.2971, 0.3101, 0.3498, 0.4489, 0.7173");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.02887, 0.03554, 0.05901, 0.1384, 0.4503", \
                        "0.02877, 0.03558, 0.05901, 0.1384, 0.4502", \
                        "0.02869, 0.03539, 0.05895, 0.1385, 0.4502", \
                        "0.02872, 0.03567, 0.05908, 0.1385, 0.4502", \
                        "0.03147, 0.03847, 0.06232, 0.1409, 0.4507", \
                        "0.0384, 0.0455, 0.06948, 0.1481, 0.4559", \
                        "0.05179, 0.06105, 0.08819, 0.1647, 0.4631");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01686, 0.01688, 0.017, 0.01735, 0.01763", \
                        "0.01671, 0.01673, 0.01685, 0.0172, 0.01748", \
                        "0.01635, 0.01636, 0.01649, 0.01684, 0.01712", \
                        "0.0157, 0.01572, 0.01585, 0.01618, 0.01647", \
                        "0.01522, 0.01521, 0.01525, 0.01548, 0.0158", \
                        "0.01588, 0.01581, 0.01571, 0.01576, 0.01599", \
                        "0.01945, 0.01932, 0.01905, 0.0188, 0.01855");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03956, 0.03967, 0.03994, 0.0402, 0.04027", \
                        "0.03958, 0.03968, 0.03995, 0.04021, 0.04028", \
                        "0.03952, 0.03962, 0.03989, 0.04015, 0.04022", \
                        "0.03941, 0.03951, 0.03977, 0.04006, 0.04015", \
                        "0.03933, 0.0394, 0.03963, 0.03996, 0.0401", \
                        "0.03975, 0.03975, 0.03988, 0.0402, 0.04041", \
                        "0.0429, 0.04276, 0.04265, 0.04281, 0.04304");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.1323, 0.1404, 0.1671, 0.2593, 0.616", \
                        "0.1368, 0.1449, 0.1716, 0.2638, 0.6206", \
                        "0.147, 0.1551, 0.1818, 0.274, 0.6309", \
                        "0.1717, 0.1798, 0.2065, 0.2986, 0.6555", \
                        "0.2306, 0.2388, 0.2654, 0.3572, 0.714", \
                        "0.3252, 0.335, 0.3642, 0.4569, 0.8139", \
                        "0.4568, 0.4693, 0.5048, 0.6012, 0.9582");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03177, 0.03877, 0.06835, 0.1965, 0.7265", \
                        "0.03161, 0.03859, 0.06842, 0.1966, 0.7265", \
                        "0.03105, 0.03843, 0.06841, 0.1965, 0.7264", \
                        "0.03141, 0.0388, 0.06851, 0.1964, 0.7268", \
                        "0.03286, 0.03926, 0.06864, 0.1967, 0.7269", \
                        "0.04103, 0.0483, 0.07453, 0.198, 0.7267", \
                        "0.05484, 0.06225, 0.08754, 0.2024, 0.7285");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.1289, 0.1374, 0.1644, 0.2427, 0.4973", \
                        "0.1332, 0.1418, 0.1687, 0.2471, 0.5017", \
                        "0.143, 0.1515, 0.1784, 0.2568, 0.5114", \
                        "0.1632, 0.1718, 0.1988, 0.2773, 0.5319", \
                        "0.1987, 0.2078, 0.2364, 0.317, 0.5724", \
                        "0.2469, 0.2572, 0.289, 0.3749, 0.6362", \
                        "0.2959, 0.3089, 0.3487, 0.4477, 0.716");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.02882, 0.03548, 0.05901, 0.1385, 0.4503", \
                        "0.02876, 0.03555, 0.05902, 0.1385, 0.4503", \
                        "0.02868, 0.03538, 0.05898, 0.1385, 0.4502", \
                        "0.02873, 0.03562, 0.05909, 0.1386, 0.4502", \
                        "0.0314, 0.03853, 0.06234, 0.1408, 0.4507", \
                        "0.03835, 0.0454, 0.06954, 0.148, 0.4559", \
                        "0.05161, 0.06103, 0.08824, 0.1647, 0.463");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01683, 0.01685, 0.01697, 0.01731, 0.01758", \
                        "0.01668, 0.0167, 0.01682, 0.01717, 0.01744", \
                        "0.01631, 0.01633, 0.01645, 0.0168, 0.01707", \
                        "0.01567, 0.01569, 0.01581, 0.01614, 0.01642", \
                        "0.01519, 0.01518, 0.01521, 0.01544, 0.01575", \
                        "0.01584, 0.01577, 0.01568, 0.01573, 0.01595", \
                        "0.01942, 0.01929, 0.01901, 0.01876, 0.01851");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03962, 0.03973, 0.03997, 0.04013, 0.04014", \
                        "0.03964, 0.03974, 0.03998, 0.04015, 0.04016", \
                        "0.03958, 0.03968, 0.03992, 0.0401, 0.0401", \
                        "0.03947, 0.03956, 0.03979, 0.04001, 0.04004", \
                        "0.03938, 0.03944, 0.03966, 0.03994, 0.04003", \
                        "0.03977, 0.03978, 0.0399, 0.04019, 0.04037", \
                        "0.04291, 0.04276, 0.04265, 0.0428, 0.043");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.1235, 0.132, 0.1596, 0.2533, 0.6111", \
                        "0.1278, 0.1363, 0.1639, 0.2576, 0.6154", \
                        "0.138, 0.1465, 0.1741, 0.2678, 0.6256", \
                        "0.1634, 0.1718, 0.1992, 0.2928, 0.6506", \
                        "0.223, 0.2316, 0.2588, 0.3517, 0.7093", \
                        "0.3156, 0.3258, 0.356, 0.4497, 0.8074", \
                        "0.4448, 0.4577, 0.4946, 0.5926, 0.9504");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.03291, 0.04006, 0.07009, 0.1984, 0.7273", \
                        "0.03292, 0.03994, 0.07021, 0.1983, 0.7274", \
                        "0.03241, 0.03988, 0.07008, 0.1983, 0.7273", \
                        "0.03207, 0.03983, 0.06993, 0.1982, 0.7278", \
                        "0.03371, 0.04066, 0.06987, 0.1983, 0.7278", \
                        "0.04253, 0.05008, 0.07635, 0.1993, 0.7273", \
                        "0.05671, 0.06463, 0.09012, 0.2043, 0.7295");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.114, 0.1226, 0.1495, 0.2278, 0.4824", \
                        "0.1182, 0.1267, 0.1537, 0.232, 0.4867", \
                        "0.1276, 0.1362, 0.1631, 0.2415, 0.4961", \
                        "0.1487, 0.1571, 0.1839, 0.2623, 0.5169", \
                        "0.1873, 0.1959, 0.2232, 0.3029, 0.558", \
                        "0.2353, 0.2452, 0.275, 0.3577, 0.6179", \
                        "0.2794, 0.2917, 0.3289, 0.4229, 0.6885");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.02899, 0.0358, 0.05927, 0.1387, 0.4503", \
                        "0.02911, 0.0358, 0.0593, 0.1387, 0.4503", \
                        "0.02893, 0.03562, 0.05928, 0.1387, 0.4503", \
                        "0.02869, 0.03558, 0.05914, 0.1386, 0.4502", \
                        "0.03038, 0.03696, 0.06073, 0.1399, 0.4505", \
                        "0.03642, 0.04315, 0.06622, 0.1448, 0.4555", \
                        "0.04914, 0.05736, 0.08277, 0.1588, 0.4609");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.01673, 0.01676, 0.01689, 0.01722, 0.0174", \
                        "0.01651, 0.01653, 0.01668, 0.01701, 0.0172", \
                        "0.01613, 0.01616, 0.0163, 0.01664, 0.01682", \
                        "0.01554, 0.01557, 0.0157, 0.01601, 0.01624", \
                        "0.01514, 0.01513, 0.01517, 0.01539, 0.01566", \
                        "0.01582, 0.01576, 0.01566, 0.01571, 0.01592", \
                        "0.01951, 0.01938, 0.01911, 0.01888, 0.01863");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.002008, 0.008062, 0.03237, 0.13");
                    values("0.0391, 0.03918, 0.03935, 0.03943, 0.03941", \
                        "0.03905, 0.03913, 0.03931, 0.0394, 0.03938", \
                        "0.03895, 0.03902, 0.03919, 0.03931, 0.0393", \
                        "0.03889, 0.03895, 0.03911, 0.03926, 0.03929", \
                        "0.03919, 0.03923, 0.03938, 0.03959, 0.03967", \
                        "0.04056, 0.04056, 0.04065, 0.04088, 0.04101", \
                        "0.04486, 0.04474, 0.04466, 0.04478, 0.04493");
                }
            }
        }
    }

    cell ("kanaryflop__or4_2") {
        area : 32.53;
        cell_footprint : "kanaryflop__or4";
        cell_leakage_power : 0.08679;
        leakage_power () {
            value : 0.416;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.2864;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.1731;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.005568;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.1731;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 0.005641;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 0.004526;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 0.003541;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 0.2864;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.006755;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 0.005638;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 0.004528;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 0.005566;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 0.004529;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 0.003536;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.003883;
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
            capacitance : 0.006241;
            rise_capacitance : 0.006261;
            fall_capacitance : 0.006221;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.007928");
                }
                fall_power ("scalar") {
                    values ("0.007924");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00594;
            rise_capacitance : 0.00596;
            fall_capacitance : 0.00592;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.008637");
                }
                fall_power ("scalar") {
                    values ("0.008724");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.005997;
            rise_capacitance : 0.006015;
            fall_capacitance : 0.005979;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.008477");
                }
                fall_power ("scalar") {
                    values ("0.008968");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.005861;
            rise_capacitance : 0.005881;
            fall_capacitance : 0.005841;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("-0.008532");
                }
                fall_power ("scalar") {
                    values ("0.008548");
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
                    values("0.1434, 0.1544, 0.1864, 0.2846, 0.6512", \
                        "0.1478, 0.1588, 0.1908, 0.2889, 0.6556", \
                        "0.1582, 0.1692, 0.2012, 0.2993, 0.666", \
                        "0.1834, 0.1944, 0.2263, 0.3243, 0.691", \
                        "0.2449, 0.2557, 0.2872, 0.3846, 0.751", \
                        "0.3484, 0.3618, 0.3977, 0.497, 0.8633", \
                        "0.4932, 0.5099, 0.5549, 0.6616, 1.028");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.03328, 0.04163, 0.07228, 0.2022, 0.7491", \
                        "0.03326, 0.04162, 0.07226, 0.2021, 0.7492", \
                        "0.03286, 0.04151, 0.07233, 0.2021, 0.7492", \
                        "0.03341, 0.0413, 0.0721, 0.2021, 0.7494", \
                        "0.03342, 0.0413, 0.07193, 0.2022, 0.7496", \
                        "0.0434, 0.05187, 0.08036, 0.205, 0.749", \
                        "0.05713, 0.06832, 0.0986, 0.2127, 0.752");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.1399, 0.1506, 0.1823, 0.2675, 0.5289", \
                        "0.1442, 0.155, 0.1867, 0.2719, 0.5332", \
                        "0.1537, 0.1645, 0.1961, 0.2814, 0.5427", \
                        "0.1743, 0.185, 0.2166, 0.3018, 0.5631", \
                        "0.2171, 0.2279, 0.2597, 0.3451, 0.6065", \
                        "0.2762, 0.2882, 0.3225, 0.4114, 0.6773", \
                        "0.339, 0.3536, 0.395, 0.4948, 0.7669");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02906, 0.03714, 0.06261, 0.1447, 0.4608", \
                        "0.02908, 0.03704, 0.06263, 0.1447, 0.4608", \
                        "0.029, 0.03704, 0.06258, 0.1448, 0.4607", \
                        "0.02891, 0.03704, 0.06252, 0.1447, 0.4607", \
                        "0.03024, 0.03787, 0.06324, 0.1451, 0.4608", \
                        "0.03608, 0.04392, 0.0689, 0.1507, 0.4647", \
                        "0.04822, 0.05733, 0.08515, 0.1644, 0.4724");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02505, 0.025, 0.02509, 0.02569, 0.02621", \
                        "0.02486, 0.02481, 0.02491, 0.02551, 0.02603", \
                        "0.02453, 0.02448, 0.02458, 0.02518, 0.0257", \
                        "0.02397, 0.02393, 0.02404, 0.02461, 0.02515", \
                        "0.02368, 0.02359, 0.02355, 0.02392, 0.02448", \
                        "0.02487, 0.02463, 0.02426, 0.02419, 0.02452", \
                        "0.02936, 0.02891, 0.0281, 0.02735, 0.0267");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.04791, 0.04797, 0.04845, 0.04926, 0.04969", \
                        "0.04789, 0.04795, 0.04843, 0.04924, 0.04967", \
                        "0.0478, 0.04786, 0.04833, 0.04914, 0.04957", \
                        "0.04774, 0.0478, 0.04825, 0.04902, 0.04947", \
                        "0.04802, 0.04801, 0.04834, 0.04908, 0.04961", \
                        "0.04957, 0.04937, 0.04943, 0.05003, 0.0506", \
                        "0.05443, 0.05383, 0.05328, 0.05351, 0.05402");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.1514, 0.1621, 0.1932, 0.2899, 0.6555", \
                        "0.156, 0.1667, 0.1978, 0.2945, 0.6601", \
                        "0.1665, 0.1772, 0.2083, 0.305, 0.6706", \
                        "0.1912, 0.202, 0.233, 0.3297, 0.6953", \
                        "0.2514, 0.2619, 0.2928, 0.3892, 0.7548", \
                        "0.3565, 0.3695, 0.4045, 0.5027, 0.8684", \
                        "0.5033, 0.5197, 0.5634, 0.6688, 1.035");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.0322, 0.0402, 0.07073, 0.2004, 0.7482", \
                        "0.03195, 0.04016, 0.07075, 0.2004, 0.7482", \
                        "0.032, 0.04025, 0.07081, 0.2004, 0.7485", \
                        "0.03237, 0.04042, 0.07104, 0.2004, 0.7483", \
                        "0.03222, 0.04032, 0.07077, 0.2006, 0.7488", \
                        "0.04217, 0.05051, 0.07872, 0.2042, 0.7484", \
                        "0.05567, 0.06666, 0.09643, 0.2115, 0.751");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.154, 0.1647, 0.1964, 0.2814, 0.5427", \
                        "0.1584, 0.1692, 0.2008, 0.2859, 0.5472", \
                        "0.1683, 0.179, 0.2107, 0.2958, 0.557", \
                        "0.1888, 0.1996, 0.2312, 0.3163, 0.5776", \
                        "0.229, 0.2402, 0.2728, 0.3588, 0.6204", \
                        "0.2892, 0.3017, 0.3374, 0.4289, 0.6957", \
                        "0.3599, 0.3752, 0.4186, 0.5227, 0.7976");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02904, 0.03696, 0.06253, 0.1447, 0.4607", \
                        "0.02887, 0.03685, 0.06249, 0.1447, 0.4607", \
                        "0.02888, 0.03691, 0.06242, 0.1447, 0.4607", \
                        "0.02894, 0.03699, 0.06248, 0.1447, 0.4607", \
                        "0.03096, 0.03905, 0.06434, 0.1457, 0.461", \
                        "0.03663, 0.04507, 0.07152, 0.1533, 0.4651", \
                        "0.04977, 0.05985, 0.08925, 0.1694, 0.474");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02572, 0.02567, 0.02574, 0.02631, 0.02685", \
                        "0.0256, 0.02555, 0.02562, 0.02619, 0.02673", \
                        "0.02529, 0.02523, 0.02531, 0.02588, 0.02642", \
                        "0.02469, 0.02464, 0.02473, 0.02527, 0.02583", \
                        "0.02429, 0.0242, 0.02416, 0.02453, 0.02509", \
                        "0.02544, 0.0252, 0.02483, 0.02475, 0.02508", \
                        "0.02988, 0.02944, 0.02863, 0.02786, 0.0272");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.04796, 0.04803, 0.04853, 0.04925, 0.04958", \
                        "0.04796, 0.04803, 0.04853, 0.04925, 0.04957", \
                        "0.0479, 0.04797, 0.04847, 0.04919, 0.04951", \
                        "0.04779, 0.04785, 0.04833, 0.04907, 0.04942", \
                        "0.0478, 0.04779, 0.04815, 0.0489, 0.04934", \
                        "0.04847, 0.04825, 0.04831, 0.04895, 0.0495", \
                        "0.05222, 0.05157, 0.05092, 0.05111, 0.05166");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.1534, 0.1641, 0.1952, 0.2919, 0.6574", \
                        "0.1579, 0.1686, 0.1997, 0.2963, 0.6619", \
                        "0.1683, 0.1789, 0.21, 0.3067, 0.6724", \
                        "0.1929, 0.2036, 0.2347, 0.3313, 0.6969", \
                        "0.2529, 0.2635, 0.2944, 0.3907, 0.7563", \
                        "0.358, 0.3711, 0.406, 0.5043, 0.8699", \
                        "0.5048, 0.5211, 0.5649, 0.6702, 1.036");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.03222, 0.04027, 0.07076, 0.2004, 0.7482", \
                        "0.03219, 0.04009, 0.07063, 0.2004, 0.7483", \
                        "0.03211, 0.04008, 0.07089, 0.2004, 0.7485", \
                        "0.03209, 0.04037, 0.0709, 0.2004, 0.7482", \
                        "0.03231, 0.04015, 0.07069, 0.2004, 0.7487", \
                        "0.04186, 0.05045, 0.07882, 0.2043, 0.7484", \
                        "0.05572, 0.06648, 0.09633, 0.2116, 0.7509");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.154, 0.1647, 0.1964, 0.2814, 0.5426", \
                        "0.1584, 0.1691, 0.2008, 0.2858, 0.547", \
                        "0.1682, 0.179, 0.2106, 0.2956, 0.5568", \
                        "0.1887, 0.1995, 0.2311, 0.3161, 0.5774", \
                        "0.2289, 0.2402, 0.2727, 0.3586, 0.6202", \
                        "0.2891, 0.3016, 0.3373, 0.4287, 0.6955", \
                        "0.3599, 0.3751, 0.4186, 0.5225, 0.7973");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02902, 0.03694, 0.06252, 0.1447, 0.4607", \
                        "0.02885, 0.03683, 0.06249, 0.1447, 0.4607", \
                        "0.02887, 0.0369, 0.06242, 0.1448, 0.4607", \
                        "0.02892, 0.03697, 0.06247, 0.1447, 0.4607", \
                        "0.03096, 0.03904, 0.06432, 0.1457, 0.461", \
                        "0.03665, 0.04508, 0.07152, 0.1533, 0.4651", \
                        "0.04974, 0.05983, 0.08921, 0.1693, 0.4739");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02548, 0.02542, 0.0255, 0.02607, 0.02662", \
                        "0.02536, 0.0253, 0.02538, 0.02595, 0.02651", \
                        "0.02504, 0.02498, 0.02506, 0.02563, 0.02619", \
                        "0.02443, 0.02437, 0.02446, 0.02501, 0.02557", \
                        "0.02401, 0.02392, 0.02388, 0.02425, 0.02483", \
                        "0.02515, 0.02492, 0.02455, 0.02447, 0.02481", \
                        "0.02958, 0.02914, 0.02834, 0.02757, 0.0269");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.04815, 0.04823, 0.04871, 0.04937, 0.04964", \
                        "0.04817, 0.04824, 0.04873, 0.04938, 0.04965", \
                        "0.04812, 0.04819, 0.04867, 0.04933, 0.0496", \
                        "0.04801, 0.04807, 0.04853, 0.04922, 0.04952", \
                        "0.04802, 0.048, 0.04835, 0.04906, 0.04945", \
                        "0.04869, 0.04847, 0.04852, 0.04913, 0.04965", \
                        "0.05245, 0.0518, 0.05116, 0.05133, 0.05186");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.1422, 0.1532, 0.1852, 0.2832, 0.6497", \
                        "0.1467, 0.1577, 0.1896, 0.2876, 0.6542", \
                        "0.1571, 0.1681, 0.2, 0.2981, 0.6646", \
                        "0.1822, 0.1932, 0.2251, 0.323, 0.6895", \
                        "0.2436, 0.2544, 0.2858, 0.3832, 0.7495", \
                        "0.3469, 0.3602, 0.3961, 0.4953, 0.8616", \
                        "0.4913, 0.5081, 0.5529, 0.6596, 1.026");
                }
                rise_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.03316, 0.04157, 0.07202, 0.202, 0.749", \
                        "0.03324, 0.04145, 0.07214, 0.202, 0.7491", \
                        "0.03289, 0.04126, 0.07218, 0.202, 0.7491", \
                        "0.03334, 0.04112, 0.07213, 0.2019, 0.7493", \
                        "0.03317, 0.0414, 0.07171, 0.2022, 0.7496", \
                        "0.04342, 0.05195, 0.08022, 0.2048, 0.7489", \
                        "0.0566, 0.06822, 0.09855, 0.2123, 0.752");
                }
                cell_fall ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.1394, 0.1501, 0.1817, 0.2666, 0.5278", \
                        "0.1437, 0.1544, 0.186, 0.271, 0.5322", \
                        "0.1531, 0.1638, 0.1954, 0.2804, 0.5416", \
                        "0.1736, 0.1843, 0.2158, 0.3007, 0.562", \
                        "0.2162, 0.2271, 0.2587, 0.3439, 0.6052", \
                        "0.2747, 0.2868, 0.321, 0.4098, 0.6755", \
                        "0.337, 0.3515, 0.3929, 0.4926, 0.7645");
                }
                fall_transition ("kf_delay_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02904, 0.03706, 0.06259, 0.1447, 0.4608", \
                        "0.02906, 0.03701, 0.06263, 0.1448, 0.4608", \
                        "0.02893, 0.03702, 0.06251, 0.1448, 0.4608", \
                        "0.02884, 0.03697, 0.06243, 0.1447, 0.4607", \
                        "0.03025, 0.03784, 0.06325, 0.1452, 0.4608", \
                        "0.03603, 0.04397, 0.06892, 0.1505, 0.4647", \
                        "0.04819, 0.05713, 0.08504, 0.1643, 0.4722");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.02534, 0.02529, 0.02539, 0.02597, 0.02644", \
                        "0.02517, 0.02512, 0.02522, 0.0258, 0.02627", \
                        "0.02484, 0.02479, 0.02489, 0.02547, 0.02595", \
                        "0.02426, 0.02422, 0.02433, 0.02488, 0.02538", \
                        "0.02396, 0.02386, 0.02382, 0.02419, 0.02472", \
                        "0.02512, 0.02488, 0.02451, 0.02445, 0.02476", \
                        "0.02959, 0.02915, 0.02835, 0.0276, 0.02695");
                }
                fall_power ("kf_power_7x5") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.001, 0.004016, 0.01612, 0.06475, 0.26");
                    values("0.04775, 0.04781, 0.04823, 0.04877, 0.04899", \
                        "0.04773, 0.04778, 0.04819, 0.04875, 0.04897", \
                        "0.04762, 0.04767, 0.04808, 0.04864, 0.04887", \
                        "0.04754, 0.04759, 0.04796, 0.04853, 0.04879", \
                        "0.04776, 0.04775, 0.04803, 0.04862, 0.049", \
                        "0.04927, 0.04907, 0.04911, 0.04962, 0.05009", \
                        "0.05408, 0.05348, 0.05294, 0.05313, 0.05361");
                }
            }
        }
    }
}
