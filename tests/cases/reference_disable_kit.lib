/* Made-up kit-style Liberty for the disable comparison of reference_histograms.py: no simulation made it. */
library ("reference_disable_kit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 10.000000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017000000;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0030000000;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0030000000, 0.0300000000");
                    values("0.0400000000, 0.0410000000", \
                        "0.0300000000, 0.0320000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0030000000, 0.0300000000");
                    values("0.0500000000, 0.0500000000", \
                        "0.0700000000, 0.0720000000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }

    cell ("sky130_fd_sc_hd__einvn_4") {
        area : 13.763200000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0045000000;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0070000000;
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(TE_B)";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0050000000, 0.0500000000");
                    values("0.0800000000, 0.1500000000", \
                        "0.1100000000, 0.1900000000");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0050000000, 0.0500000000");
                    values("0.0300000000, 0.0300000000", \
                        "0.0200000000, -0.0100000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0050000000, 0.0500000000");
                    values("0.0400000000, 0.0420000000", \
                        "0.0600000000, 0.0640000000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }

    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.009600000;
    }

    cell ("sky130_fd_sc_hd__o2bb2ai_1") {
        area : 8.7584000000;
    }
}
