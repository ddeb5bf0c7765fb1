/* lagchar_tt_025C_1v80: written by lagchar from its own ngspice runs. Units, thresholds,
   the driver waveform, functions and index grids are read from the kit's tt_025C_1v80 Liberty
   headers (sky130_fd_sc_hd__tt_025C_1v80); no kit table value is used. */
library ("lagchar_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("del_1_8_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
        index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
    }
    lu_table_template ("del_1_9_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
        index_2 ("0.0005000000, 0.0011792800, 0.0018110907, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        values ("0, 0.0083333333, 0.016666667", \
            "0, 0.019208818, 0.038417635", \
            "0, 0.04427744, 0.088554881", \
            "0, 0.10206207, 0.20412415", \
            "0, 0.23525901, 0.47051801", \
            "0, 0.41666667, 0.83333333", \
            "0, 0.54228568, 1.0845714", \
            "0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        cell_footprint : "sky130_fd_sc_hd__ebufn";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0019951;
            rise_capacitance : 0.0021776;
            fall_capacitance : 0.0018126;
            max_transition : 1.5;
        }
        pin ("TE_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0041863;
            rise_capacitance : 0.0046668;
            fall_capacitance : 0.0037058;
            max_transition : 1.5;
        }
        pin ("Z") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0046823;
            rise_capacitance : 0.0052718;
            fall_capacitance : 0.0040928;
            function : "(A)";
            three_state : "(TE_B)";
            max_capacitance : 0.128191;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.108585, 0.115130, 0.131329, 0.170944, 0.267304, 0.504564, 1.096592", \
                        "0.113322, 0.119858, 0.136037, 0.175653, 0.272047, 0.509328, 1.101352", \
                        "0.124291, 0.130782, 0.146873, 0.186362, 0.282801, 0.520288, 1.112460", \
                        "0.148629, 0.155002, 0.170859, 0.210093, 0.306568, 0.544586, 1.137252", \
                        "0.188481, 0.194761, 0.210390, 0.249284, 0.345426, 0.583701, 1.177009", \
                        "0.239584, 0.245909, 0.261413, 0.299648, 0.395137, 0.633273, 1.226873", \
                        "0.288904, 0.296087, 0.312736, 0.351167, 0.445229, 0.682092, 1.275795");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.066079, 0.074273, 0.094844, 0.146399, 0.275298, 0.598182, 1.408480", \
                        "0.066089, 0.074272, 0.094866, 0.146406, 0.275309, 0.598187, 1.408482", \
                        "0.066097, 0.074285, 0.094848, 0.146432, 0.275330, 0.598201, 1.408491", \
                        "0.066179, 0.074335, 0.094869, 0.146433, 0.275384, 0.598198, 1.408487", \
                        "0.067908, 0.075852, 0.095985, 0.146919, 0.275444, 0.598221, 1.408495", \
                        "0.073299, 0.080517, 0.099235, 0.148605, 0.276418, 0.598716, 1.408484", \
                        "0.088760, 0.095027, 0.111203, 0.155320, 0.278392, 0.599754, 1.409313");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.130893, 0.134324, 0.142227, 0.159435, 0.196125, 0.279003, 0.481536", \
                        "0.136072, 0.139507, 0.147419, 0.164638, 0.201306, 0.284189, 0.486721", \
                        "0.148972, 0.152403, 0.160311, 0.177535, 0.214234, 0.297018, 0.499551", \
                        "0.180387, 0.183805, 0.191690, 0.208905, 0.245647, 0.328574, 0.531148", \
                        "0.253082, 0.256522, 0.264451, 0.281769, 0.318713, 0.401855, 0.604549", \
                        "0.384109, 0.388299, 0.397742, 0.417425, 0.456990, 0.541780, 0.744427", \
                        "0.592524, 0.598007, 0.610309, 0.635388, 0.681996, 0.771490, 0.974959");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.036374, 0.039032, 0.045594, 0.061698, 0.101836, 0.205492, 0.473615", \
                        "0.036384, 0.039053, 0.045595, 0.061693, 0.101875, 0.205507, 0.473620", \
                        "0.036407, 0.039059, 0.045627, 0.061709, 0.101887, 0.205598, 0.473624", \
                        "0.036489, 0.039142, 0.045707, 0.061806, 0.101914, 0.205604, 0.473648", \
                        "0.038123, 0.040682, 0.046985, 0.062686, 0.102379, 0.205713, 0.473658", \
                        "0.050797, 0.053246, 0.059125, 0.073400, 0.110114, 0.209342, 0.474269", \
                        "0.073151, 0.076041, 0.082637, 0.096995, 0.130172, 0.221010, 0.478509");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.046664, 0.046664, 0.046664, 0.046664, 0.046664, 0.046664, 0.046664", \
                        "0.051333, 0.051333, 0.051333, 0.051333, 0.051333, 0.051333, 0.051333", \
                        "0.062325, 0.062325, 0.062325, 0.062325, 0.062325, 0.062325, 0.062325", \
                        "0.081070, 0.081070, 0.081070, 0.081070, 0.081070, 0.081070, 0.081070", \
                        "0.100323, 0.100323, 0.100323, 0.100323, 0.100323, 0.100323, 0.100323", \
                        "0.120912, 0.120912, 0.120912, 0.120912, 0.120912, 0.120912, 0.120912", \
                        "0.121808, 0.121808, 0.121808, 0.121808, 0.121808, 0.121808, 0.121808");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.036147, 0.036147, 0.036147, 0.036147, 0.036147, 0.036147, 0.036147", \
                        "0.033739, 0.033739, 0.033739, 0.033739, 0.033739, 0.033739, 0.033739", \
                        "0.033018, 0.033018, 0.033018, 0.033018, 0.033018, 0.033018, 0.033018", \
                        "0.026430, 0.026430, 0.026430, 0.026430, 0.026430, 0.026430, 0.026430", \
                        "0.010365, 0.010365, 0.010365, 0.010365, 0.010365, 0.010365, 0.010365", \
                        "-0.023449, -0.023449, -0.023449, -0.023449, -0.023449, -0.023449, -0.023449", \
                        "-0.101237, -0.101237, -0.101237, -0.101237, -0.101237, -0.101237, -0.101237");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.070849, 0.076736, 0.091523, 0.128769, 0.222624, 0.458319, 1.049635", \
                        "0.077036, 0.082921, 0.097696, 0.134946, 0.228807, 0.464503, 1.055820", \
                        "0.090765, 0.096661, 0.111468, 0.148718, 0.242543, 0.478276, 1.069622", \
                        "0.118987, 0.124978, 0.139876, 0.177201, 0.271144, 0.506954, 1.098369", \
                        "0.171542, 0.179178, 0.197255, 0.238459, 0.333188, 0.569311, 1.160885", \
                        "0.258876, 0.270518, 0.297142, 0.353924, 0.469473, 0.711399, 1.303809", \
                        "0.387337, 0.407369, 0.452215, 0.543833, 0.714712, 1.021763, 1.631285");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.065644, 0.073752, 0.094184, 0.145754, 0.275084, 0.598173, 1.408480", \
                        "0.065680, 0.073769, 0.094215, 0.145791, 0.275100, 0.598178, 1.408481", \
                        "0.065749, 0.073840, 0.094253, 0.145828, 0.275151, 0.598193, 1.408492", \
                        "0.068166, 0.075854, 0.095465, 0.146033, 0.275136, 0.598202, 1.408489", \
                        "0.085142, 0.092443, 0.110025, 0.155531, 0.277333, 0.598191, 1.408491", \
                        "0.128898, 0.137121, 0.156883, 0.202745, 0.310276, 0.605875, 1.408494", \
                        "0.223229, 0.233661, 0.258212, 0.312788, 0.429450, 0.692403, 1.426108");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.097829, 0.100610, 0.107253, 0.122635, 0.157788, 0.240292, 0.443036", \
                        "0.102649, 0.105432, 0.112078, 0.127461, 0.162581, 0.245082, 0.447826", \
                        "0.115606, 0.118389, 0.125038, 0.140429, 0.175574, 0.258029, 0.460763", \
                        "0.147581, 0.150367, 0.157021, 0.172424, 0.207591, 0.290128, 0.492875", \
                        "0.212528, 0.215509, 0.222527, 0.238472, 0.274163, 0.356945, 0.559770", \
                        "0.317914, 0.321546, 0.329837, 0.347676, 0.385506, 0.469915, 0.673379", \
                        "0.486113, 0.490917, 0.501728, 0.524050, 0.567318, 0.655736, 0.860420");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.029892, 0.032776, 0.039862, 0.057030, 0.098963, 0.204560, 0.473542", \
                        "0.029901, 0.032784, 0.039867, 0.057051, 0.098986, 0.204574, 0.473548", \
                        "0.029905, 0.032789, 0.039867, 0.057047, 0.098990, 0.204615, 0.473579", \
                        "0.029936, 0.032824, 0.039891, 0.057072, 0.099022, 0.204621, 0.473588", \
                        "0.032747, 0.035486, 0.042263, 0.058829, 0.099973, 0.204911, 0.473603", \
                        "0.041061, 0.043638, 0.049959, 0.065430, 0.104548, 0.207292, 0.474183", \
                        "0.056337, 0.058992, 0.065358, 0.080326, 0.116588, 0.213284, 0.475903");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__nor2";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0024549;
            rise_capacitance : 0.0026508;
            fall_capacitance : 0.0022590;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025001;
            rise_capacitance : 0.0027467;
            fall_capacitance : 0.0022535;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A&!B)";
            max_capacitance : 0.0860695;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.063887, 0.074846, 0.100078, 0.158263, 0.293798, 0.612097, 1.362025", \
                        "0.068547, 0.079428, 0.104720, 0.163266, 0.299314, 0.618004, 1.368153", \
                        "0.081027, 0.091734, 0.116760, 0.175190, 0.311605, 0.630851, 1.381408", \
                        "0.108354, 0.119076, 0.143857, 0.201909, 0.338107, 0.657718, 1.408857", \
                        "0.156955, 0.171346, 0.201595, 0.262901, 0.398835, 0.718285, 1.469837", \
                        "0.237837, 0.259910, 0.303793, 0.385746, 0.538752, 0.858867, 1.610552", \
                        "0.295749, 0.323590, 0.378626, 0.478640, 0.655207, 0.987655, 1.739795", \
                        "0.373867, 0.408135, 0.476349, 0.600189, 0.811080, 1.180958, 1.936202");
                }
                rise_transition ("del_1_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.051800, 0.065965, 0.099327, 0.177896, 0.363025, 0.799505, 1.828888", \
                        "0.051813, 0.065976, 0.099355, 0.177907, 0.363031, 0.799508, 1.828894", \
                        "0.051860, 0.065996, 0.099353, 0.177957, 0.363073, 0.799520, 1.828899", \
                        "0.055583, 0.068564, 0.100052, 0.177950, 0.363090, 0.799537, 1.828906", \
                        "0.074570, 0.087242, 0.115248, 0.185153, 0.363203, 0.799529, 1.828903", \
                        "0.116882, 0.131212, 0.162462, 0.230106, 0.387067, 0.801255, 1.828906", \
                        "0.151760, 0.167995, 0.202651, 0.274458, 0.427672, 0.817278, 1.828906", \
                        "0.197133, 0.216196, 0.256579, 0.337063, 0.498484, 0.862580, 1.833722");
                }
                cell_fall ("del_1_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.018112, 0.020651, 0.026342, 0.039097, 0.068254, 0.136146, 0.295615", \
                        "0.023028, 0.025502, 0.031147, 0.043904, 0.073056, 0.140936, 0.300409", \
                        "0.033267, 0.036373, 0.042656, 0.055290, 0.084439, 0.152289, 0.311703", \
                        "0.046672, 0.051503, 0.061281, 0.079453, 0.111035, 0.178792, 0.338174", \
                        "0.060868, 0.068455, 0.083874, 0.112531, 0.161435, 0.240449, 0.399419", \
                        "0.067092, 0.079072, 0.103510, 0.149044, 0.226542, 0.350177, 0.541848", \
                        "0.060315, 0.075384, 0.106166, 0.163627, 0.261448, 0.417004, 0.656320", \
                        "0.039537, 0.058467, 0.097209, 0.169672, 0.293212, 0.489381, 0.789462");
                }
                fall_transition ("del_1_8_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.013273, 0.016205, 0.023013, 0.038921, 0.076483, 0.165261, 0.374749", \
                        "0.013306, 0.016087, 0.022833, 0.038883, 0.076490, 0.165274, 0.374759", \
                        "0.018433, 0.020735, 0.025956, 0.039896, 0.076487, 0.165282, 0.374784", \
                        "0.029686, 0.033131, 0.040040, 0.052909, 0.082259, 0.165361, 0.374774", \
                        "0.049852, 0.055194, 0.065710, 0.084753, 0.117302, 0.183064, 0.375246", \
                        "0.085712, 0.094323, 0.111032, 0.140535, 0.189253, 0.267918, 0.419870", \
                        "0.113107, 0.124145, 0.145447, 0.182674, 0.243223, 0.339228, 0.494100", \
                        "0.149754, 0.163993, 0.191325, 0.238649, 0.314575, 0.432959, 0.618992");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_9_8") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0018110907, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.051155, 0.062367, 0.072564, 0.087951, 0.146469, 0.282222, 0.600636, 1.350617", \
                        "0.054331, 0.065422, 0.075601, 0.091053, 0.150042, 0.286457, 0.605373, 1.355635", \
                        "0.065599, 0.076401, 0.086390, 0.101647, 0.160420, 0.297267, 0.616895, 1.367672", \
                        "0.094353, 0.105494, 0.115138, 0.130063, 0.188165, 0.324634, 0.644671, 1.396164", \
                        "0.143450, 0.160618, 0.174845, 0.194412, 0.256196, 0.391437, 0.710770, 1.462553", \
                        "0.178368, 0.199609, 0.217204, 0.241383, 0.316711, 0.454110, 0.772543, 1.523940", \
                        "0.223401, 0.249469, 0.271159, 0.301021, 0.393996, 0.550394, 0.867451, 1.617904", \
                        "0.282829, 0.314346, 0.340777, 0.377378, 0.492071, 0.684467, 1.012977, 1.761714", \
                        "0.363356, 0.400855, 0.432544, 0.476774, 0.617177, 0.854568, 1.235616, 1.981700");
                }
                rise_transition ("del_1_9_8") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0018110907, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.051763, 0.065945, 0.079122, 0.099327, 0.177897, 0.363025, 0.799505, 1.828888", \
                        "0.051717, 0.065954, 0.079144, 0.099333, 0.177909, 0.363029, 0.799511, 1.828893", \
                        "0.051375, 0.065797, 0.079075, 0.099345, 0.177934, 0.363042, 0.799529, 1.828902", \
                        "0.060605, 0.071916, 0.083144, 0.101264, 0.177896, 0.363048, 0.799527, 1.828902", \
                        "0.088330, 0.101779, 0.113245, 0.127648, 0.189915, 0.363143, 0.799537, 1.828906", \
                        "0.108444, 0.124026, 0.137096, 0.155337, 0.214571, 0.371623, 0.799536, 1.828906", \
                        "0.134483, 0.153412, 0.169024, 0.190576, 0.259257, 0.399933, 0.800738, 1.828905", \
                        "0.167117, 0.190502, 0.209794, 0.236158, 0.318073, 0.461676, 0.823733, 1.828906", \
                        "0.208297, 0.236810, 0.260600, 0.293307, 0.394115, 0.563446, 0.892996, 1.832414");
                }
                cell_fall ("del_1_9_8") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0018110907, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.015343, 0.017677, 0.019798, 0.023010, 0.035302, 0.064019, 0.131572, 0.290794", \
                        "0.020100, 0.022470, 0.024626, 0.027880, 0.040268, 0.069044, 0.136611, 0.295853", \
                        "0.027735, 0.031455, 0.034498, 0.038635, 0.051644, 0.080493, 0.148091, 0.307295", \
                        "0.036243, 0.042224, 0.047116, 0.053754, 0.073937, 0.107019, 0.174584, 0.333803", \
                        "0.042272, 0.051837, 0.059669, 0.070302, 0.102595, 0.154791, 0.236137, 0.395002", \
                        "0.041577, 0.053669, 0.063567, 0.077007, 0.117837, 0.183708, 0.285544, 0.451300", \
                        "0.035247, 0.050541, 0.063056, 0.080048, 0.131661, 0.214874, 0.342833, 0.537265", \
                        "0.019025, 0.038353, 0.054174, 0.075656, 0.140909, 0.246078, 0.407332, 0.650396", \
                        "-0.013798, 0.010564, 0.030526, 0.057649, 0.140116, 0.273079, 0.476641, 0.781713");
                }
                fall_transition ("del_1_9_8") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4286162702, 0.6507430000, 0.9879850707, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0018110907, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.009454, 0.012319, 0.014983, 0.019084, 0.035048, 0.072687, 0.161472, 0.370889", \
                        "0.010278, 0.012766, 0.015204, 0.019097, 0.035041, 0.072690, 0.161492, 0.370891", \
                        "0.016127, 0.018588, 0.020665, 0.023522, 0.036662, 0.072708, 0.161503, 0.370942", \
                        "0.027262, 0.030835, 0.033804, 0.037914, 0.051019, 0.079367, 0.161633, 0.370958", \
                        "0.047553, 0.053092, 0.057618, 0.063783, 0.082895, 0.115522, 0.180258, 0.371466", \
                        "0.063151, 0.070128, 0.075807, 0.083505, 0.107080, 0.146586, 0.212214, 0.382574", \
                        "0.084207, 0.093002, 0.100148, 0.109812, 0.139187, 0.187621, 0.266187, 0.417083", \
                        "0.112823, 0.123920, 0.132926, 0.145086, 0.181884, 0.241872, 0.337512, 0.492127", \
                        "0.151921, 0.165955, 0.177336, 0.192679, 0.238937, 0.313760, 0.431391, 0.617194");
                }
            }
        }
    }
}
