/* Two clock buffers in the style of the kit's hd Liberty, for the kit comparison bench.
   Rows are input slews (index_1) and columns loads (index_2), as in the kit's own tables. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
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

    cell ("sky130_fd_sc_hd__clkbuf_4") {
        area : 7.5072;
        cell_leakage_power : 0.0046;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1000000");
                    values("0.0200000, 0.0400000, 0.1800000", \
                        "0.0210000, 0.0400000, 0.1810000", \
                        "0.0250000, 0.0440000, 0.1850000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1000000");
                    values("0.0100000, 0.0060000, -0.0800000", \
                        "0.0100000, 0.0060000, -0.0790000", \
                        "0.0120000, 0.0080000, -0.0770000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1000000");
                    values("0.1000000, 0.1400000, 0.5000000", \
                        "0.1200000, 0.1600000, 0.5200000", \
                        "0.4000000, 0.4600000, 0.9000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1000000");
                    values("0.1100000, 0.1500000, 0.5300000", \
                        "0.1300000, 0.1750000, 0.5600000", \
                        "0.4200000, 0.4800000, 0.9500000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__clkbuf_16") {
        area : 25.024;
        cell_leakage_power : 0.0046;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.5000000");
                    values("0.0900000, 0.1000000, 0.5000000", \
                        "0.0910000, 0.1000000, 0.5010000", \
                        "0.0950000, 0.1040000, 0.5050000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.5000000");
                    values("0.0700000, 0.0650000, -0.3000000", \
                        "0.0700000, 0.0660000, -0.3000000", \
                        "0.0720000, 0.0680000, -0.2980000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.5000000");
                    values("0.1200000, 0.1500000, 0.7000000", \
                        "0.1400000, 0.1700000, 0.7200000", \
                        "0.4500000, 0.5000000, 1.1000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.5000000");
                    values("0.1100000, 0.1400000, 0.6500000", \
                        "0.1300000, 0.1600000, 0.6700000", \
                        "0.4300000, 0.4800000, 1.0500000");
                }
            }
        }
    }
}
