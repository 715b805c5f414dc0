/* Three-state cells for the held-item check below C_Z */
library (held_below_cz) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template (delay_2_4) {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1");
        index_2 ("0.004, 0.005, 0.006, 0.01");
    }
    power_lut_template (power_2_4) {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1");
        index_2 ("0.004, 0.005, 0.006, 0.01");
    }
    cell (einv_small) {
        pin (A) {
            direction : "input";
            capacitance : 0.002;
        }
        pin (TE_B) {
            direction : "input";
            capacitance : 0.002;
        }
        pin (Z) {
            direction : "output";
            function : "(!A)";
            three_state : "(TE_B)";
            capacitance : 0.005;
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_4") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.004, 0.005, 0.006, 0.01");
                    values ("0.0100, 0.0110, 0.0120, 0.0160", "0.0120, 0.0130, 0.0140, 0.0180");
                }
                fall_power ("power_2_4") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.004, 0.005, 0.006, 0.01");
                    values ("-0.0040, -0.0035, -0.0030, -0.0010", "-0.0020, -0.0015, -0.0010, 0.0010");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2_4") {
                    values ("0.020, 0.022, 0.024, 0.032", "0.040, 0.042, 0.044, 0.052");
                }
                cell_fall ("delay_2_4") {
                    values ("0.015, 0.017, 0.019, 0.027", "0.035, 0.037, 0.039, 0.047");
                }
                rise_transition ("delay_2_4") {
                    values ("0.010, 0.013, 0.016, 0.028", "0.030, 0.033, 0.036, 0.048");
                }
                fall_transition ("delay_2_4") {
                    values ("0.008, 0.010, 0.012, 0.020", "0.028, 0.030, 0.032, 0.040");
                }
            }
        }
    }
    cell (einv_low_grid) {
        pin (A) {
            direction : "input";
            capacitance : 0.002;
        }
        pin (TE_B) {
            direction : "input";
            capacitance : 0.002;
        }
        pin (Z) {
            direction : "output";
            function : "(!A)";
            three_state : "(TE_B)";
            capacitance : 0.005;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2_4") {
                    index_2 ("0.002, 0.003, 0.004, 0.005");
                    values ("0.016, 0.017, 0.018, 0.020", "0.036, 0.037, 0.038, 0.040");
                }
                cell_fall ("delay_2_4") {
                    index_2 ("0.002, 0.003, 0.004, 0.005");
                    values ("0.011, 0.012, 0.013, 0.015", "0.031, 0.032, 0.033, 0.035");
                }
            }
        }
    }
    cell (einv_spare) {
        pin (A) {
            direction : "input";
            capacitance : 0.002;
        }
        pin (C) {
            direction : "input";
            capacitance : 0.002;
        }
        pin (TE_B) {
            direction : "input";
            capacitance : 0.002;
        }
        pin (Z) {
            direction : "output";
            function : "(!A)";
            three_state : "(TE_B)";
            capacitance : 0.005;
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_4") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.004, 0.005, 0.006, 0.01");
                    values ("0.0100, 0.0110, 0.0120, 0.0160", "0.0120, 0.0130, 0.0140, 0.0180");
                }
                fall_power ("power_2_4") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.004, 0.005, 0.006, 0.01");
                    values ("-0.0040, -0.0035, -0.0030, -0.0010", "-0.0020, -0.0015, -0.0010, 0.0010");
                }
            }
        }
    }
}
