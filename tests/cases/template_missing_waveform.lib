/* small library for the template reader tests */
library ("tiny_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("tiny__inv_1") {
        area : 3.7536000000;
        cell_footprint : "tiny__inv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.0005, 0.005, 0.05");
                    values("0.0111111000, 0.0111111000, 0.0111111000", \
                        "0.0111111000, 0.0111111000, 0.0111111000", \
                        "0.0111111000, 0.0111111000, 0.0111111000");
                }
                related_pin : "A";
            }
            timing () {
                /* the transition axis is split over two lines */
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, \
                        1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000");
                }
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("tiny__ebufn_1") {
        area : 8.7584000000;
        cell_footprint : "tiny__ebufn";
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
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000, 0.0777777000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0777777000, 0.0777777000", \
                        "0.0777777000, 0.0777777000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }

    cell ("tiny__xor2_1") {
        area : 8.7584000000;
        cell_footprint : "tiny__xor2";
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0010000000, 0.0500000000");
                }
                related_pin : "A";
                timing_sense : "non_unate";
                when : "!B";
            }
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0200000000, 1.5000000000");
                    index_2("0.0010000000, 0.0500000000");
                }
                related_pin : "A";
                timing_sense : "non_unate";
                when : "B";
            }
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0300000000, 1.5000000000");
                    index_2("0.0010000000, 0.0500000000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
            }
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0400000000, 1.5000000000");
                    index_2("0.0010000000, 0.0500000000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("tiny__fill_1") {
        area : 0.9384000000;
        cell_footprint : "tiny__fill";
    }

}
