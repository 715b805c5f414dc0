/* Made-up kit-style Liberty for the left-out cells of kit_medians.py: no simulation made it.
 * sky130_fd_sc_hd__einvp_8 has a combinational, an enable and a disable group; inv_8 one combinational group. */
library ("kit_median_kit") {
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

    cell ("sky130_fd_sc_hd__einvp_8") {
        area : 21.270400000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0165000000;
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.0090000000;
        }
        pin ("Z") {
            direction : "output";
            capacitance : 0.0094840000;
            function : "(!A)";
            three_state : "(TE')";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0400000000, 0.0900000000", \
                        "0.0600000000, 0.1200000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0500000000, 0.1000000000", \
                        "0.0800000000, 0.1600000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0200000000, 0.1000000000", \
                        "0.0400000000, 0.1200000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0300000000, 0.1500000000", \
                        "0.0500000000, 0.1700000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0500000000, 0.1100000000", \
                        "0.0700000000, 0.1300000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0700000000, 0.1300000000", \
                        "0.0900000000, 0.1500000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0200000000, 0.1000000000", \
                        "0.0300000000, 0.1100000000");
                }
                related_pin : "TE";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0300000000, 0.1500000000", \
                        "0.0400000000, 0.1600000000");
                }
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0400000000, 0.0400000000", \
                        "0.0600000000, 0.0600000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0400000000, 0.0400000000", \
                        "0.0600000000, 0.0600000000");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE";
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_8") {
        area : 12.512000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0180000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0100000000, 0.0500000000");
                    values("0.0500000000, 0.1000000000", \
                        "0.0800000000, 0.1600000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
