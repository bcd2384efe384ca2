/* Cells in the style of the kit's hd Liberty, for the comparison bench */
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

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.005326682;
        leakage_power () {
            value : 0.0104575;
            when : "A";
        }
        leakage_power () {
            value : 0.0001958;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002302;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0058100, 0.0214000, 0.2964000", \
                        "0.0059100, 0.0216000, 0.2963000", \
                        "0.0068100, 0.0224000, 0.2971000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("-0.0010100, -0.0163000, -0.2919000", \
                        "-0.0009100, -0.0162000, -0.2918000", \
                        "0.0001900, -0.0150000, -0.2908000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0188000, 0.0910000, 1.3830000", \
                        "0.0458000, 0.1180000, 1.4100000", \
                        "0.4658000, 0.5380000, 1.8300000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0139500, 0.0510000, 0.7140000", \
                        "0.0355500, 0.0726000, 0.7356000", \
                        "0.3715500, 0.4086000, 1.0716000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0241000, 0.1685000, 2.7525000", \
                        "0.0538000, 0.1982000, 2.7822000", \
                        "0.5158000, 0.6602000, 3.2442000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0151500, 0.0892500, 1.4152500", \
                        "0.0354000, 0.1095000, 1.4355000", \
                        "0.3504000, 0.4245000, 1.7505000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
        cell_leakage_power : 0.004247907;
        leakage_power () {
            value : 0.0079423;
            when : "A";
        }
        leakage_power () {
            value : 0.0005535;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.004459;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0098100, 0.0256000, 0.3004000", \
                        "0.0100100, 0.0259000, 0.3002000", \
                        "0.0118100, 0.0276000, 0.3016000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("-0.0012100, -0.0164000, -0.2921000", \
                        "-0.0010100, -0.0162000, -0.2920000", \
                        "0.0011900, -0.0138000, -0.2900000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0151000, 0.0550000, 0.7690000", \
                        "0.0421000, 0.0820000, 0.7960000", \
                        "0.4621000, 0.5020000, 1.2160000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0116000, 0.0344000, 0.4424000", \
                        "0.0332000, 0.0560000, 0.4640000", \
                        "0.3692000, 0.3920000, 0.8000000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0185000, 0.0983000, 1.5263000", \
                        "0.0482000, 0.1280000, 1.5560000", \
                        "0.5102000, 0.5900000, 2.0180000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0121500, 0.0577500, 0.8737500", \
                        "0.0324000, 0.0780000, 0.8940000", \
                        "0.3474000, 0.3930000, 1.2090000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.004462;
        leakage_power () {
            value : 0.0074081;
            when : "A";
        }
        leakage_power () {
            value : 0.0015158;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.009;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0188100, 0.0350000, 0.3092000", \
                        "0.0192100, 0.0356000, 0.3088000", \
                        "0.0228100, 0.0390000, 0.3116000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("-0.0016100, -0.0166000, -0.2926000", \
                        "-0.0012100, -0.0162000, -0.2924000", \
                        "0.0031900, -0.0114000, -0.2884000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0133000, 0.0380000, 0.4800000", \
                        "0.0403000, 0.0650000, 0.5070000", \
                        "0.4603000, 0.4850000, 0.9270000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0102000, 0.0216000, 0.2256000", \
                        "0.0318000, 0.0432000, 0.2472000", \
                        "0.3678000, 0.3792000, 0.5832000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0158000, 0.0652000, 0.9492000", \
                        "0.0455000, 0.0949000, 0.9789000", \
                        "0.5075000, 0.5569000, 1.4409000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0102000, 0.0330000, 0.4410000", \
                        "0.0304500, 0.0532500, 0.4612500", \
                        "0.3454500, 0.3682500, 0.7762500");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.2608;
        cell_leakage_power : 0.006050054;
        leakage_power () {
            value : 0.0082791;
            when : "A";
        }
        leakage_power () {
            value : 0.003821;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.017653;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0368100, 0.0538000, 0.3268000", \
                        "0.0376100, 0.0550000, 0.3260000", \
                        "0.0448100, 0.0618000, 0.3316000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("-0.0024100, -0.0170000, -0.2936000", \
                        "-0.0016100, -0.0162000, -0.2932000", \
                        "0.0071900, -0.0066000, -0.2852000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0119500, 0.0300000, 0.3530000", \
                        "0.0389500, 0.0570000, 0.3800000", \
                        "0.4589500, 0.4770000, 0.8000000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0091500, 0.0158000, 0.1348000", \
                        "0.0307500, 0.0374000, 0.1564000", \
                        "0.3667500, 0.3734000, 0.4924000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0140000, 0.0501000, 0.6961000", \
                        "0.0437000, 0.0798000, 0.7258000", \
                        "0.5057000, 0.5418000, 1.1878000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0089500, 0.0222500, 0.2602500", \
                        "0.0292000, 0.0425000, 0.2805000", \
                        "0.3442000, 0.3575000, 0.5955000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_2") {
        area : 7.5072;
        cell_leakage_power : 0.004600773;
        leakage_power () {
            value : 0.0043252;
            when : "A";
        }
        leakage_power () {
            value : 0.0048763;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002106;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0428100, 0.0587000, 0.3334000", \
                        "0.0430100, 0.0590000, 0.3331000", \
                        "0.0508100, 0.0667000, 0.3406000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("-0.0007100, -0.0160000, -0.2916000", \
                        "-0.0006100, -0.0159000, -0.2915000", \
                        "0.0021900, -0.0130000, -0.2888000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1337500, 0.1480000, 0.4030000", \
                        "0.1607500, 0.1750000, 0.4300000", \
                        "0.5807500, 0.5950000, 0.8500000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1072000, 0.1224000, 0.3944000", \
                        "0.1288000, 0.1440000, 0.4160000", \
                        "0.4648000, 0.4800000, 0.7520000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1478000, 0.1763000, 0.6863000", \
                        "0.1775000, 0.2060000, 0.7160000", \
                        "0.6395000, 0.6680000, 1.1780000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1013500, 0.1317500, 0.6757500", \
                        "0.1216000, 0.1520000, 0.6960000", \
                        "0.4366000, 0.4670000, 1.0110000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_8") {
        area : 7.5072;
        cell_leakage_power : 0.004600773;
        leakage_power () {
            value : 0.0043252;
            when : "A";
        }
        leakage_power () {
            value : 0.0048763;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002106;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0428100, 0.0587000, 0.3334000", \
                        "0.0430100, 0.0590000, 0.3331000", \
                        "0.0508100, 0.0667000, 0.3406000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("-0.0007100, -0.0160000, -0.2916000", \
                        "-0.0006100, -0.0159000, -0.2915000", \
                        "0.0021900, -0.0130000, -0.2888000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1337500, 0.1480000, 0.4030000", \
                        "0.1607500, 0.1750000, 0.4300000", \
                        "0.5807500, 0.5950000, 0.8500000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1072000, 0.1224000, 0.3944000", \
                        "0.1288000, 0.1440000, 0.4160000", \
                        "0.4648000, 0.4800000, 0.7520000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1478000, 0.1763000, 0.6863000", \
                        "0.1775000, 0.2060000, 0.7160000", \
                        "0.6395000, 0.6680000, 1.1780000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1013500, 0.1317500, 0.6757500", \
                        "0.1216000, 0.1520000, 0.6960000", \
                        "0.4366000, 0.4670000, 1.0110000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__clkbuf_4") {
        area : 7.5072;
        cell_leakage_power : 0.004600773;
        leakage_power () {
            value : 0.0043252;
            when : "A";
        }
        leakage_power () {
            value : 0.0048763;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002106;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0428100, 0.0587000, 0.3334000", \
                        "0.0430100, 0.0590000, 0.3331000", \
                        "0.0508100, 0.0667000, 0.3406000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("-0.0007100, -0.0160000, -0.2916000", \
                        "-0.0006100, -0.0159000, -0.2915000", \
                        "0.0021900, -0.0130000, -0.2888000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1337500, 0.1480000, 0.4030000", \
                        "0.1607500, 0.1750000, 0.4300000", \
                        "0.5807500, 0.5950000, 0.8500000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1072000, 0.1224000, 0.3944000", \
                        "0.1288000, 0.1440000, 0.4160000", \
                        "0.4648000, 0.4800000, 0.7520000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1478000, 0.1763000, 0.6863000", \
                        "0.1775000, 0.2060000, 0.7160000", \
                        "0.6395000, 0.6680000, 1.1780000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1013500, 0.1317500, 0.6757500", \
                        "0.1216000, 0.1520000, 0.6960000", \
                        "0.4366000, 0.4670000, 1.0110000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__clkbuf_16") {
        area : 7.5072;
        cell_leakage_power : 0.004600773;
        leakage_power () {
            value : 0.0043252;
            when : "A";
        }
        leakage_power () {
            value : 0.0048763;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002106;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.0428100, 0.0587000, 0.3334000", \
                        "0.0430100, 0.0590000, 0.3331000", \
                        "0.0508100, 0.0667000, 0.3406000");
                }
                fall_power ("power_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("-0.0007100, -0.0160000, -0.2916000", \
                        "-0.0006100, -0.0159000, -0.2915000", \
                        "0.0021900, -0.0130000, -0.2888000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1337500, 0.1480000, 0.4030000", \
                        "0.1607500, 0.1750000, 0.4300000", \
                        "0.5807500, 0.5950000, 0.8500000");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1072000, 0.1224000, 0.3944000", \
                        "0.1288000, 0.1440000, 0.4160000", \
                        "0.4648000, 0.4800000, 0.7520000");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1478000, 0.1763000, 0.6863000", \
                        "0.1775000, 0.2060000, 0.7160000", \
                        "0.6395000, 0.6680000, 1.1780000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000, 0.1000000, 1.5000000");
                    index_2("0.0005000, 0.0100000, 0.1800000");
                    values("0.1013500, 0.1317500, 0.6757500", \
                        "0.1216000, 0.1520000, 0.6960000", \
                        "0.4366000, 0.4670000, 1.0110000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.7536;
        cell_leakage_power : 0.003240037;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
}
