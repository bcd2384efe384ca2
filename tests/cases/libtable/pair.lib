/* Two inverters in the weft Liberty's style, for the comparison bench */
library ("weft__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("INVX1") {
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0210000000, 0.0490000000, 0.0770000000", \
                        "0.0380000000, 0.0400000000, 0.0940000000", \
                        "0.0550000000, 0.0830000000, 0.1110000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0260000000, 0.0610000000, 0.0960000000", \
                        "0.0470000000, 0.0500000000, 0.1170000000", \
                        "0.0680000000, 0.1030000000, 0.1380000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0235000000, 0.0550000000, 0.0865000000", \
                        "0.0425000000, 0.0450000000, 0.1055000000", \
                        "0.0615000000, 0.0930000000, 0.1245000000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0360000000, 0.0850000000, 0.1340000000", \
                        "0.0650000000, 0.0700000000, 0.1630000000", \
                        "0.0940000000, 0.1430000000, 0.1920000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("INVX4") {
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0135000000, 0.0310000000, 0.0485000000", \
                        "0.0245000000, 0.0250000000, 0.0595000000", \
                        "0.0355000000, 0.0530000000, 0.0705000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0160000000, 0.0370000000, 0.0580000000", \
                        "0.0290000000, 0.0300000000, 0.0710000000", \
                        "0.0420000000, 0.0630000000, 0.0840000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0160000000, 0.0370000000, 0.0580000000", \
                        "0.0290000000, 0.0300000000, 0.0710000000", \
                        "0.0420000000, 0.0630000000, 0.0840000000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0210000000, 0.0490000000, 0.0770000000", \
                        "0.0380000000, 0.0400000000, 0.0940000000", \
                        "0.0550000000, 0.0830000000, 0.1110000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("CLKBUFX4") {
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0135000000, 0.0310000000, 0.0485000000", \
                        "0.0245000000, 0.0550000000, 0.0595000000", \
                        "0.0355000000, 0.0530000000, 0.0705000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0160000000, 0.0370000000, 0.0580000000", \
                        "0.0290000000, 0.0600000000, 0.0710000000", \
                        "0.0420000000, 0.0630000000, 0.0840000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0160000000, 0.0370000000, 0.0580000000", \
                        "0.0290000000, 0.0400000000, 0.0710000000", \
                        "0.0420000000, 0.0630000000, 0.0840000000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1223000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1800000000");
                    values("0.0210000000, 0.0490000000, 0.0770000000", \
                        "0.0380000000, 0.0450000000, 0.0940000000", \
                        "0.0550000000, 0.0830000000, 0.1110000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
