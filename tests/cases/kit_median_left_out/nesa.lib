/* Made-up nesa-style Liberty for the left-out cells of kit_medians.py: no simulation made it.
 * Units are ps and fF, the grids hold a point between the shipped ones (777 ps, never compared), and the
 * combinational group under when TE must not be taken for the shipped group without when. */
library ("nesa__tt") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "ff");
    nom_voltage : 1.8000000000;

    cell ("sky130_fd_sc_hd__einvp_8") {
        area : 21.270400000;
        pin ("A") {
            direction : "input";
            capacitance : 16.5;
        }
        pin ("TE") {
            direction : "input";
            capacitance : 9.0;
        }
        pin ("Z") {
            direction : "output";
            capacitance : 11.7;
            function : "!A";
            three_state : "!TE";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "TE";
                cell_rise ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("999, 999, 999", \
                        "999, 999, 999", \
                        "999, 999, 999");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("30, 777, 70", \
                        "777, 777, 777", \
                        "64, 777, 144");
                }
                rise_transition ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("15, 777, 225", \
                        "777, 777, 777", \
                        "37.5, 777, 212.5");
                }
                cell_fall ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("44, 777, 108", \
                        "777, 777, 777", \
                        "57, 777, 102");
                }
                fall_transition ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("13, 777, 105", \
                        "777, 777, 777", \
                        "22, 777, 138");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("28, 777, 127.4", \
                        "777, 777, 777", \
                        "117, 777, 210");
                }
                rise_transition ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("9, 777, 151.5", \
                        "777, 777, 777", \
                        "38.8, 777, 166.4");
                }
                cell_fall ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("46, 777, 123.2", \
                        "777, 777, 777", \
                        "58.8, 777, 176.8");
                }
                fall_transition ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("17.6, 777, 86", \
                        "777, 777, 777", \
                        "35.4, 777, 134.2");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("400, 400, 400", \
                        "500, 500, 500", \
                        "600, 600, 600");
                }
                rise_transition ("scalar") {
                    values("0");
                }
                cell_fall ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("400, 400, 400", \
                        "500, 500, 500", \
                        "600, 600, 600");
                }
                fall_transition ("scalar") {
                    values("0");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_8") {
        area : 12.512000000;
        pin ("A") {
            direction : "input";
            capacitance : 18.0;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("10, 50, 100");
                    index_2("10, 30, 50");
                    values("35, 777, 60", \
                        "777, 777, 777", \
                        "59.2, 777, 80");
                }
            }
        }
    }
}
