/* Unit inverter of 3.2 fF input */
library ("energy") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");

    cell ("INVX1") {
        area : 6.4;
        pin ("A") {
            direction : "input";
            capacitance : 0.0032;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
