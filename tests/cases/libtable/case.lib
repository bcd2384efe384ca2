/* Table reader case library: ns and pF as in the kit */
library ("case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");

    power_lut_template ("power_3_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    /* An old copy, left in a comment:
    cell ("CASEINV") {
    }
    */
    cell ("CASEINV") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            /* a comment with a brace { that is not a group */
            internal_power () {
                fall_power ("power_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("-0.0021000000, -0.0160000000, -0.0810000000", \
                        "-0.0024000000, -0.0163000000, -0.0812000000", \
                        "-0.0019000000, -0.0159000000, -0.0809000000");
                }
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0080000000, 0.0230000000, 0.0950000000", \
                        "0.0076000000, 0.0226000000, 0.0948000000", \
                        "0.0081000000, 0.0229000000, 0.0953000000");
                }
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0150000000, 0.0380000000, 0.1300000000", \
                        "0.0220000000, 0.0470000000, 0.1420000000", \
                        "0.0410000000, 0.0730000000, 0.1750000000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0200000000, 0.0500000000, 0.1700000000", \
                        "0.0300000000, 0.0650000000, 0.1900000000", \
                        "0.0600000000, 0.1000000000, 0.2400000000");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0090000000, 0.0350000000, 0.1500000000", \
                        "0.0120000000, 0.0370000000, 0.1510000000", \
                        "0.0240000000, 0.0460000000, 0.1560000000");
                }
                related_pin : "A";
                rise_transition ("del_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("0.0010000000, 0.0100000000, 0.0500000000");
                    values("0.0160000000, 0.0620000000, 0.2700000000", \
                        "0.0190000000, 0.0630000000, 0.2710000000", \
                        "0.0330000000, 0.0700000000, 0.2740000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell (CASENAND) {
        pin (A) {
            direction : input;
        }
        pin (B) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                cell_rise (del_3_3) {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.021, 0.051, 0.171", "0.031, 0.066, 0.191", "0.061, 0.101, 0.241");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise (del_3_3) {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.025, 0.055, 0.175", "0.035, 0.070, 0.195", "0.065, 0.105, 0.245");
                }
            }
        }
    }
}
