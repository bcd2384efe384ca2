/* Cells in the weft Liberty's style, for the comparison bench */
library ("weft__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    nom_voltage : 1.8;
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
        cell_leakage_power : 0.30725369;
        leakage_power () {
            value : 0.61109278;
            when : "A";
        }
        leakage_power () {
            value : 0.0034146092;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0032107365;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0100000, 0.0120000, 0.0200000", \
                        "0.0110000, 0.0140000, 0.0240000", \
                        "0.0160000, 0.0190000, 0.0300000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("-0.0020000, -0.0010000, 0.0005000", \
                        "-0.0030000, -0.0015000, 0.0002000", \
                        "0.0010000, 0.0020000, 0.0040000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0200000, 0.0350000, 0.1500000", \
                        "0.0320000, 0.0500000, 0.1700000", \
                        "0.1200000, 0.1400000, 0.2600000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0150000, 0.0280000, 0.1300000", \
                        "0.0260000, 0.0400000, 0.1500000", \
                        "0.1000000, 0.1150000, 0.2300000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0120000, 0.0400000, 0.3000000", \
                        "0.0400000, 0.0700000, 0.3200000", \
                        "0.2000000, 0.2300000, 0.4200000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0100000, 0.0300000, 0.2500000", \
                        "0.0300000, 0.0450000, 0.2700000", \
                        "0.1700000, 0.1900000, 0.3800000");
                }
            }
        }
    }

    cell ("INVX4") {
        area : 9.5904;
        cell_leakage_power : 1.2290059;
        leakage_power () {
            value : 0.013654726;
            when : "!A";
        }
        leakage_power () {
            value : 2.4443572;
            when : "A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.012292068;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.0500000");
                    values("0.0300000, 0.0320000, 0.0340000", \
                        "0.0310000, 0.0330000, 0.0350000", \
                        "0.0400000, 0.0420000, 0.0440000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.0500000");
                    values("-0.0100000, -0.0090000, -0.0080000", \
                        "-0.0110000, -0.0100000, -0.0090000", \
                        "0.0020000, 0.0010000, 0.0000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0120000, 0.0200000, 0.0800000", \
                        "0.0220000, 0.0300000, 0.0950000", \
                        "0.0900000, 0.1000000, 0.1600000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0100000, 0.0170000, 0.0700000", \
                        "0.0190000, 0.0250000, 0.0850000", \
                        "0.0800000, 0.0900000, 0.1500000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0080000, 0.0200000, 0.1500000", \
                        "0.0300000, 0.0400000, 0.1700000", \
                        "0.1600000, 0.1700000, 0.2600000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0070000, 0.0160000, 0.1300000", \
                        "0.0240000, 0.0300000, 0.1500000", \
                        "0.1400000, 0.1500000, 0.2300000");
                }
            }
        }
    }

    cell ("CLKBUFX4") {
        area : 20.7792;
        cell_leakage_power : 1.461874;
        leakage_power () {
            value : 0.62474862;
            when : "A";
        }
        leakage_power () {
            value : 2.2989994;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0032236489;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0600000, 0.0605000, 0.0610000", \
                        "0.0598000, 0.0602000, 0.0608000", \
                        "0.0700000, 0.0705000, 0.0710000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0490000, 0.0492000, 0.0495000", \
                        "0.0489000, 0.0491000, 0.0494000", \
                        "0.0600000, 0.0602000, 0.0605000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0450000, 0.0520000, 0.1100000", \
                        "0.0520000, 0.0600000, 0.1200000", \
                        "0.1500000, 0.1600000, 0.2200000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0400000, 0.0470000, 0.1000000", \
                        "0.0470000, 0.0550000, 0.1100000", \
                        "0.1400000, 0.1500000, 0.2050000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0300000, 0.0380000, 0.1400000", \
                        "0.0360000, 0.0450000, 0.1500000", \
                        "0.0600000, 0.0700000, 0.1700000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.0000000");
                    index_2("0.0010000, 0.0100000, 0.1000000");
                    values("0.0260000, 0.0330000, 0.1200000", \
                        "0.0310000, 0.0400000, 0.1300000", \
                        "0.0520000, 0.0600000, 0.1500000");
                }
            }
        }
    }

    cell ("TIELO") {
        area : 4.7952;
        cell_leakage_power : 0.0012;
        leakage_power () {
            value : 0.0012;
        }
        pin ("Y") {
            direction : "output";
            function : "0";
        }
    }
}
