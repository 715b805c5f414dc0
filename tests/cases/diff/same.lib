/* The cells of base.lib in other notation and order: postfix ', a blank and * for AND, + for OR,
   pins and timing groups reordered, related_pin lists, a timing group without timing_type */
library (diff_same) {
    cell (oai21) {
        pin (Y) {
            direction : output;
            function : "(A1+A2)' + B1'";
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                when : "A2 * (A1 + !A1)";
            }
            timing () {
                related_pin : "A1 A2";
                timing_sense : negative_unate;
                timing_type : combinational;
            }
            timing () {
                related_pin : B1;
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!(A1' + A2)";
            }
            timing () {
                related_pin : B1;
                timing_sense : negative_unate;
                timing_type : combinational;
            }
        }
        pin (A1, A2, B1) {
            direction : input;
        }
    }
    cell (einvp) {
        pin (A) {
            direction : input;
        }
        pin (TE) {
            direction : input;
        }
        pin (Z) {
            direction : output;
            function : "A'";
            three_state : "!TE";
            timing () {
                related_pin : TE;
                timing_sense : negative_unate;
                timing_type : three_state_disable;
            }
            timing () {
                related_pin : TE;
                timing_sense : positive_unate;
                timing_type : three_state_enable;
            }
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                timing_type : combinational;
            }
        }
    }
    cell (mux2i) {
        pin (A0) {
            direction : input;
        }
        pin (A1) {
            direction : input;
        }
        pin (S) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "(A0 S' + A1 S)' ^ 0";
            timing () {
                related_pin : S;
                timing_sense : positive_unate;
                timing_type : combinational;
            }
            timing () {
                related_pin : S;
                timing_sense : negative_unate;
                timing_type : combinational;
            }
            timing () {
                related_pin : "A0 A1";
                timing_sense : negative_unate;
                timing_type : combinational;
            }
        }
    }
}
