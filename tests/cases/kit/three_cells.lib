/* A small Liberty written for the tests of the kit reader's cell cut: three cells, with braces
   inside strings and comments { that must not count }, and a cell named inside a comment:
   cell ("c") { */
library ("small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    comment : "a brace { in a string";
    cell ("a") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            function : "{";
        }
    }
    cell (b) {
        area : 2.0;
        /* } a closing brace in a comment */
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
    cell ("c") {
        area : 3.0;
        pin ("Y") {
            direction : "output";
            function : "}";
        }
    }
}
