library ("derate_base") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("tiny__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0120, 0.0310, 0.2105", \
                        "0.0250, 0.0452, 0.2257", \
                        "0.0813, 0.1024, 0.2930");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0210, 0.0530, 0.4120", \
                        "0.0300, 0.0610, 0.4180", \
                        "0.1020, 0.1300, 0.4510");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0150, 0.0285, 0.1822", \
                        "0.0236, 0.0391, 0.1934", \
                        "-0.0138, 0.0104, 0.1655");
                }
            }
        }
    }
    cell ("tiny__mixed_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | C";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0412, 0.0633, 0.2514", \
                        "0.0487, 0.0702, 0.2598", \
                        "0.0925, 0.1186, 0.3127");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0381, 0.0569, 0.2232", \
                        "0.0449, 0.0640, 0.2311", \
                        "0.0871, 0.1093, 0.2786");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A & !C";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0295, 0.0517, 0.2405", \
                        "0.0362, 0.0586, 0.2473", \
                        "0.0790, 0.1044, 0.2999");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0176, 0.0398, 0.2089", \
                        "0.0247, 0.0466, 0.2160", \
                        "0.0658, 0.0897, 0.2615");
                }
            }
        }
    }
    cell ("tiny__ebufn_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0951, 0.1172, 0.3046", \
                        "0.1033, 0.1255, 0.3131", \
                        "0.1504, 0.1742, 0.3660");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.1105, 0.1341, 0.3287", \
                        "0.1190, 0.1428, 0.3371", \
                        "0.1722, 0.1969, 0.3929");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0634, 0.0641, 0.0659", \
                        "0.0702, 0.0710, 0.0727", \
                        "0.1113, 0.1121, 0.1140");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0545, 0.0552, 0.0570", \
                        "0.0611, 0.0619, 0.0636", \
                        "0.1015, 0.1024, 0.1042");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0823, 0.1049, 0.2918", \
                        "0.0896, 0.1120, 0.2995", \
                        "0.1310, 0.1548, 0.3462");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0768, 0.0990, 0.2714", \
                        "0.0839, 0.1063, 0.2789", \
                        "0.1241, 0.1474, 0.3243");
                }
            }
        }
    }
}
