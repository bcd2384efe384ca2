/* One cell in the weft Liberty's style at the slow corner, for the comparison bench */
library ("weft__ss_100C_1v60") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    nom_voltage : 1.6;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_3_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("INVX1") {
        area : 6.3936;
        cell_leakage_power : 1.4881;
        leakage_power () {
            value : 2.9762;
            when : "A";
        }
        leakage_power () {
            value : 0.0091;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0031700;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0080000, 0.0096000, 0.0160000", \
                        "0.0088000, 0.0112000, 0.0192000", \
                        "0.0128000, 0.0152000, 0.0240000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("-0.0016000, -0.0008000, 0.0004000", \
                        "-0.0024000, -0.0012000, 0.0002000", \
                        "0.0008000, 0.0016000, 0.0032000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0240000, 0.0420000, 0.1800000", \
                        "0.0380000, 0.0600000, 0.2040000", \
                        "0.1440000, 0.1680000, 0.3120000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0180000, 0.0340000, 0.1560000", \
                        "0.0310000, 0.0480000, 0.1800000", \
                        "0.1200000, 0.1380000, 0.2760000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0140000, 0.0480000, 0.3600000", \
                        "0.0480000, 0.0840000, 0.3840000", \
                        "0.2400000, 0.2760000, 0.5040000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0120000, 0.0360000, 0.3000000", \
                        "0.0360000, 0.0540000, 0.3240000", \
                        "0.2040000, 0.2280000, 0.4560000");
                }
            }
        }
    }
}
