/* sky130_fd_sc_hd__einvp_8 as nesa lib writes it at tt, with its pins and timing groups and without
   tables: the three_state of Z in nesa's prefix form */
library ("einvp_8_nesa") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    cell ("sky130_fd_sc_hd__einvp_8") {
        area : 22.5216;
        pin ("A") {
            direction : "input";
            capacitance : 0.0164511;
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.0085167;
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(!TE)";
            capacitance : 0.0116959;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                when : "!A";
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                when : "A";
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                when : "!A";
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                when : "A";
            }
        }
    }
}
