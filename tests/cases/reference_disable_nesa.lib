/* Made-up nesa-style Liberty for the disable comparison of reference_histograms.py: no simulation made it.
 * Its units are ps and fF, unlike the kit case, and its disable tables hold added points. */
library ("nesa__tt") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "ff");
    nom_voltage : 1.8000000000;

    cell ("sky130_fd_sc_hd__einvn_4") {
        area : 13.763200000;
        pin ("A") {
            direction : "input";
            capacitance : 4.5;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 7.0;
        }
        pin ("Z") {
            direction : "output";
            capacitance : 4.68;
            function : "!A";
            three_state : "TE_B";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                when : "A";
                cell_fall ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("5, 20, 50");
                    values("99, 99, 99", \
                        "99, 99, 99", \
                        "99, 99, 99");
                }
                fall_transition ("scalar") {
                    values("0");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("5, 20, 50");
                    values("45, 45, 45", \
                        "52, 52, 52", \
                        "58, 58, 58");
                }
                rise_transition ("scalar") {
                    values("0");
                }
                cell_fall ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("5, 20, 50");
                    values("36, 36, 36", \
                        "30, 30, 30", \
                        "25, 25, 25");
                }
                fall_transition ("scalar") {
                    values("0");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 10.000000000;
        pin ("A") {
            direction : "input";
            capacitance : 1.7;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 3.0;
        }
        pin ("Z") {
            direction : "output";
            capacitance : 2.1;
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_2_3") {
                    index_1("10, 100");
                    index_2("3, 10, 30");
                    values("48, 48, 48", \
                        "71, 71, 71");
                }
                rise_transition ("scalar") {
                    values("0");
                }
                cell_fall ("del_1_2_3") {
                    index_1("10, 100");
                    index_2("3, 10, 30");
                    values("44, 44, 44", \
                        "27, 27, 27");
                }
                fall_transition ("scalar") {
                    values("0");
                }
            }
        }
    }
}
