/* No capacitive_load_unit */
library ("units") {
    time_unit : "1ns";
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }

    /* one good table */
    cell ("CASEINV") {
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
        }
    }
}
