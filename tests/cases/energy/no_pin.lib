/* Unit inverter without its input pin */
library ("energy") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");

    cell ("INVX1") {
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
