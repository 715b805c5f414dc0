/* einv.lib with the arc A->Z positive_unate */
library ("diff_einv") {
    cell ("einv") {
        pin ("A") {
            direction : "input";
        }
        pin ("EN") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(!EN)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                when : "A'";
            }
            timing () {
                related_pin : "EN";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
