/* Braces inside a string and a comment of cell a, which a reader of cell b alone skips */
library ("diff_braces") {
    cell ("a") {
        cell_footprint : "a } b";
        /* } */
        pin ("Y") {
            direction : "output";
            function : "1";
        }
    }
    cell ("b") {
        pin ("Y") {
            direction : "output";
            function : "0";
        }
    }
}
