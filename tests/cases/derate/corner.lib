library ("derate_corner") {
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
                    values ("0.0131, 0.0331, 0.2247", \
                        "0.0268, 0.0481, 0.2398", \
                        "0.0858, 0.1079, 0.3061");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0230, 0.0560, 0.4310", \
                        "0.0320, 0.0640, 0.4370", \
                        "0.1070, 0.1360, 0.4720");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0161, 0.0302, 0.1911", \
                        "0.0249, 0.0412, 0.2040", \
                        "-0.02406, 0.0093, 0.1702");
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
                    values ("0.0427, 0.0657, 0.2601", \
                        "0.0506, 0.0728, 0.2690", \
                        "0.0959, 0.1231, 0.3240");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0402, 0.0598, 0.2339", \
                        "0.0470, 0.0671, 0.2425", \
                        "0.0908, 0.1142, 0.2911");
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
                    values ("0.0311, 0.0546, 0.2533", \
                        "0.0383, 0.0617, 0.2601", \
                        "0.0838, 0.1099, 0.3149");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0188, 0.0419, 0.2190", \
                        "0.0261, 0.0490, 0.2263", \
                        "0.0691, 0.0940, 0.2740");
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
                    values ("0.0985, 0.1216, 0.3161", \
                        "0.1071, 0.1301, 0.3248", \
                        "0.1556, 0.1801, 0.3790");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.1150, 0.1394, 0.3417", \
                        "0.1237, 0.1484, 0.3503", \
                        "0.1788, 0.2043, 0.4075");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0662, 0.0668, 0.0689", \
                        "0.0731, 0.0742, 0.0758", \
                        "0.1160, 0.1167, 0.1189");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0570, 0.0576, 0.0597", \
                        "0.0638, 0.0647, 0.0663", \
                        "0.1058, 0.1066, 0.1088");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0861, 0.1095, 0.3041", \
                        "0.0935, 0.1170, 0.3121", \
                        "0.1367, 0.1611, 0.3608");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.0100, 0.1000, 1.5000");
                    index_2 ("0.0005, 0.0050, 0.0500");
                    values ("0.0804, 0.1035, 0.2829", \
                        "0.0876, 0.1110, 0.2908", \
                        "0.1297, 0.1537, 0.3378");
                }
            }
        }
    }
}
