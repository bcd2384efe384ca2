/* Garbled tables: each cell holds one fault */
library ("garbled") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");

    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.1, 0.2, 0.3");
        index_2("0.01, 0.02, 0.03");
    }
    lu_table_template ("swapped_3_3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("bare_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }

    /* the second row has two values */
    cell ("SHORTROW") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* the third row has four values */
    cell ("LONGROW") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240, 0.300");
                }
            }
        }
    }

    /* two rows for three slews */
    cell ("FEWROWS") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190");
                }
            }
        }
    }

    /* a word among the values */
    cell ("NONNUMBER") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, abc, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* an infinite value, which Tcl would take as a number */
    cell ("INFINITE") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, Inf, 0.240");
                }
            }
        }
    }

    /* a row with an empty field */
    cell ("EMPTYFIELD") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, , 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* index_1 falls at its last entry */
    cell ("DECREASING") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.2, 0.05");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* index_2 holds one load twice */
    cell ("REPEATED") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.01");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* two timing groups related to A, each with a cell_rise */
    cell ("TWOTIMINGS") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* one timing group with two cell_rise tables */
    cell ("TWOTABLES") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
                cell_rise ("del_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* a table that names a template the library does not hold */
    cell ("NOTEMPLATE") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_9_9") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* a template whose first variable is the load */
    cell ("SWAPPED") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("swapped_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    index_2("0.001, 0.01, 0.05");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* a table that takes both indices from its template */
    cell ("TEMPLATEINDEX") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3_3") {
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }

    /* a table without index_2, whose template has none either */
    cell ("NOINDEX") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("bare_3_3") {
                    index_1("0.01, 0.05, 0.2");
                    values("0.020, 0.050, 0.170", \
                        "0.030, 0.065, 0.190", \
                        "0.060, 0.100, 0.240");
                }
            }
        }
    }
}
