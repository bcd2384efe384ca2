/* INVX1 without its cell_fall table, cut from the committed TT Liberty */
library ("weft__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    slew_derate_from_library : 1;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("INVX1") {
        area : 6.3936;
        cell_footprint : "weft_inv";
        cell_leakage_power : 0.27223089;
        leakage_power () {
            value : 0.54114043;
            when : "A";
        }
        leakage_power () {
            value : 0.0033213432;
            when : "!A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0025202733;
            rise_capacitance : 0.0025204312;
            fall_capacitance : 0.0025201154;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.18;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001333584, 0.003556893, 0.009486833, 0.02530298, 0.06748731, 0.18");
                    values("0.0072455965, 0.0073846882, 0.0075457838, 0.0076569682, 0.0077109565, 0.0077335467, 0.0077423449", \
                           "0.0070773029, 0.0071914148, 0.00737675, 0.0075547355, 0.0076625579, 0.0077112378, 0.0077312388", \
                           "0.007036125, 0.0070865602, 0.0072137006, 0.0074094228, 0.0075784844, 0.0076735285, 0.0077152321", \
                           "0.0072623065, 0.0072395372, 0.0072324347, 0.0073129296, 0.0074670222, 0.0076099363, 0.0076860353", \
                           "0.0080971581, 0.0079797911, 0.0077948635, 0.0076069241, 0.0075244713, 0.0075892662, 0.0076649741", \
                           "0.010417225, 0.010154335, 0.0096980154, 0.0090587441, 0.0084025576, 0.0079672136, 0.0077510688", \
                           "0.016325596, 0.015851102, 0.014942836, 0.013561817, 0.011832175, 0.010091514, 0.0088137888");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001333584, 0.003556893, 0.009486833, 0.02530298, 0.06748731, 0.18");
                    values("-0.0012655066, -0.0011175414, -0.00094165847, -0.00082165318, -0.00076593497, -0.00074364226, -0.00073549236", \
                           "-0.0015561624, -0.0013984452, -0.0011562012, -0.00093743753, -0.00081528966, -0.00076236857, -0.00074206529", \
                           "-0.001803787, -0.0016881021, -0.0014521747, -0.0011466152, -0.00091939809, -0.00080616398, -0.00075945542", \
                           "-0.0018631809, -0.0018224357, -0.001692286, -0.0014191783, -0.0011025472, -0.000893479, -0.00079513077", \
                           "-0.0014329246, -0.0015347922, -0.0016099005, -0.0015532232, -0.0013110835, -0.0010321665, -0.00086017426", \
                           "0.00048477865, 7.9501785e-05, -0.00052507133, -0.001024839, -0.0012104832, -0.0011069895, -0.00092669036", \
                           "0.0061082565, 0.0053201837, 0.0038176208, 0.0017911534, 0.00025468141, -0.00050587796, -0.00073657712");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001333584, 0.003556893, 0.009486833, 0.02530298, 0.06748731, 0.18");
                    values("0.017735867, 0.022420969, 0.034105285, 0.064050995, 0.14295538, 0.35290283, 0.9126476", \
                           "0.022592268, 0.027110676, 0.038778428, 0.068857698, 0.14788964, 0.35789979, 0.91767502", \
                           "0.031511939, 0.03781381, 0.050318306, 0.080278223, 0.15940589, 0.36950951, 0.9293284", \
                           "0.042657982, 0.052469749, 0.072184386, 0.1074965, 0.18630642, 0.39640553, 0.95625405", \
                           "0.056173322, 0.070782529, 0.10115129, 0.15665269, 0.24961809, 0.4589264, 1.0185211", \
                           "0.072703826, 0.093197166, 0.13717078, 0.22185998, 0.36743741, 0.60523517, 1.1630158", \
                           "0.091647083, 0.11986679, 0.18135966, 0.3033031, 0.52545364, 0.89364023, 1.5001933");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001333584, 0.003556893, 0.009486833, 0.02530298, 0.06748731, 0.18");
                    values("0.014096135, 0.020301636, 0.036850219, 0.080980658, 0.19865092, 0.51246282, 1.3494362", \
                           "0.014959373, 0.020427214, 0.036839918, 0.080990181, 0.198652, 0.51246323, 1.3494365", \
                           "0.023277275, 0.027040803, 0.039664237, 0.080996919, 0.19867595, 0.51246991, 1.3494399", \
                           "0.036985357, 0.043643033, 0.057396643, 0.089508784, 0.19869559, 0.51252016, 1.3494491", \
                           "0.060309886, 0.070803349, 0.091906679, 0.13019379, 0.21741546, 0.51249894, 1.3494537", \
                           "0.10130429, 0.11641064, 0.14911406, 0.20907235, 0.30946821, 0.54823557, 1.3494557", \
                           "0.1823992, 0.20216075, 0.24746362, 0.33870032, 0.49660097, 0.75151518, 1.4109267");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001333584, 0.003556893, 0.009486833, 0.02530298, 0.06748731, 0.18");
                    values("0.012659397, 0.018265992, 0.033260344, 0.073334433, 0.18029861, 0.46563643, 1.2267005", \
                           "0.012781993, 0.018154624, 0.033247859, 0.073344487, 0.1803048, 0.4656388, 1.2267016", \
                           "0.0187137, 0.022762311, 0.034899829, 0.073350515, 0.18035254, 0.46565534, 1.2267069", \
                           "0.030315857, 0.036552638, 0.049587618, 0.079888405, 0.1803972, 0.46574992, 1.2267413", \
                           "0.050331557, 0.05964595, 0.079030052, 0.11539883, 0.19624214, 0.46574038, 1.2267424", \
                           "0.087801514, 0.10083198, 0.12877083, 0.18276436, 0.27851711, 0.49694834, 1.226727", \
                           "0.16334676, 0.18095303, 0.21969852, 0.29675383, 0.43824347, 0.68216734, 1.2810676");
                }
            }
        }
    }

}
