/* Synthetic Liberty, a test input only: it exercises the mapping of standard sequential
   timing() groups to Verilog specify lines (kanaryflop.views.verilog.sequential_specify).
   The numbers are chosen to be distinguishable, not characterised: no cell carries them. */
library ("seq_specify_case") {
    time_unit : "1ns";
    cell ("kanaryflop__razorr_1") {
        ff ("IQ", "IQN") {
            next_state : "D";
            clocked_on : "CLK";
            clear : "!RESET_B";
        }
        latch ("IS", "ISN") {
            enable : "CLK";
            data_in : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("scalar") {
                    values ("0.41");
                }
                fall_constraint ("scalar") {
                    values ("0.37");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("c3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1, 0.2, 0.3", "0.11, 0.12, 0.13", "0.5, 0.6, 0.7");
                }
                fall_constraint ("c3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1, 0.2, 0.3", "0.14, 0.15, 0.16", "0.5, 0.6, 0.7");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("scalar") {
                    values ("0.021");
                }
                fall_constraint ("scalar") {
                    values ("-0.03");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
                rise_constraint ("scalar") {
                    values ("0.17");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                fall_constraint ("scalar") {
                    values ("0.052");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("scalar") {
                    values ("0.23");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("scalar") {
                    values ("0.09");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("scalar") {
                    values ("0.31");
                }
                cell_fall ("scalar") {
                    values ("0.29");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("scalar") {
                    values ("0.27");
                }
            }
        }
        pin ("ERR") {
            direction : "output";
            function : "(IQ ^ IS) & !CLK";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_fall ("scalar") {
                    values ("0.42");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "falling_edge";
                cell_rise ("scalar") {
                    values ("0.44");
                }
            }
        }
    }
}
