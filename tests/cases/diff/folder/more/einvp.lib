/* Cell einvp of base.lib in a file of its own */
library ("diff_folder") {
    delay_model : "table_lookup";
    cell ("einvp") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(TE')";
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
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
