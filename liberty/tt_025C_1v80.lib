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
            capacitance : 0.0020046;
            rise_capacitance : 0.0020046;
            fall_capacitance : 0.0020046;
            max_transition : 1.5;
        }
        pin ("TE_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0041778;
            rise_capacitance : 0.0041741;
            fall_capacitance : 0.0041814;
            max_transition : 1.5;
        }
        pin ("Z") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0045344;
            rise_capacitance : 0.0043824;
            fall_capacitance : 0.0046864;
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
                    values ("0.108586, 0.115131, 0.131329, 0.170944, 0.267305, 0.504564, 1.096592", \
                        "0.113323, 0.119860, 0.136038, 0.175653, 0.272048, 0.509329, 1.101352", \
                        "0.124287, 0.130780, 0.146867, 0.186362, 0.282799, 0.520286, 1.112460", \
                        "0.148629, 0.155000, 0.170857, 0.210087, 0.306568, 0.544587, 1.137252", \
                        "0.188478, 0.194758, 0.210393, 0.249272, 0.345423, 0.583699, 1.177006", \
                        "0.239582, 0.245907, 0.261411, 0.299643, 0.395137, 0.633272, 1.226872", \
                        "0.288905, 0.296086, 0.312735, 0.351166, 0.445229, 0.682092, 1.275795");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.066079, 0.074273, 0.094844, 0.146399, 0.275298, 0.598182, 1.408480", \
                        "0.066080, 0.074284, 0.094857, 0.146406, 0.275309, 0.598187, 1.408482", \
                        "0.066090, 0.074289, 0.094863, 0.146413, 0.275330, 0.598201, 1.408491", \
                        "0.066177, 0.074333, 0.094862, 0.146423, 0.275384, 0.598198, 1.408487", \
                        "0.067900, 0.075843, 0.095968, 0.146905, 0.275444, 0.598221, 1.408495", \
                        "0.073273, 0.080499, 0.099243, 0.148594, 0.276418, 0.598716, 1.408484", \
                        "0.088745, 0.095032, 0.111182, 0.155286, 0.278392, 0.599754, 1.409313");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.130874, 0.134307, 0.142216, 0.159435, 0.196125, 0.279003, 0.481536", \
                        "0.136061, 0.139487, 0.147380, 0.164602, 0.201306, 0.284190, 0.486721", \
                        "0.148966, 0.152394, 0.160298, 0.177497, 0.214140, 0.297018, 0.499552", \
                        "0.180385, 0.183802, 0.191687, 0.208899, 0.245644, 0.328577, 0.531148", \
                        "0.253080, 0.256518, 0.264452, 0.281775, 0.318723, 0.401851, 0.604549", \
                        "0.384106, 0.388294, 0.397733, 0.417416, 0.457013, 0.541788, 0.744427", \
                        "0.592521, 0.598003, 0.610305, 0.635371, 0.681977, 0.771497, 0.974959");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.036402, 0.039053, 0.045604, 0.061698, 0.101836, 0.205492, 0.473615", \
                        "0.036427, 0.039080, 0.045686, 0.061783, 0.101875, 0.205507, 0.473620", \
                        "0.036448, 0.039122, 0.045697, 0.061794, 0.102081, 0.205598, 0.473624", \
                        "0.036497, 0.039211, 0.045802, 0.061937, 0.102100, 0.205610, 0.473648", \
                        "0.038148, 0.040709, 0.047078, 0.062880, 0.102580, 0.205734, 0.473658", \
                        "0.050816, 0.053296, 0.059208, 0.073555, 0.110277, 0.209417, 0.474269", \
                        "0.073160, 0.076060, 0.082669, 0.097109, 0.130462, 0.220974, 0.478509");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.072581, 0.078472, 0.093273, 0.130542, 0.224314, 0.459738, 1.050804", \
                        "0.078774, 0.084660, 0.099457, 0.136719, 0.230495, 0.465918, 1.056982", \
                        "0.092724, 0.098623, 0.113447, 0.150718, 0.244412, 0.479836, 1.070899", \
                        "0.121441, 0.127407, 0.142295, 0.179631, 0.273453, 0.508887, 1.099960", \
                        "0.175032, 0.182525, 0.200363, 0.241216, 0.335691, 0.571387, 1.162588", \
                        "0.264415, 0.275726, 0.301761, 0.357747, 0.472356, 0.713541, 1.305546", \
                        "0.397105, 0.416425, 0.460044, 0.549942, 0.718847, 1.024253, 1.633047");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.065685, 0.073784, 0.094193, 0.145780, 0.275095, 0.598173, 1.408480", \
                        "0.065710, 0.073796, 0.094216, 0.145819, 0.275113, 0.598179, 1.408482", \
                        "0.065739, 0.073833, 0.094223, 0.145869, 0.275173, 0.598201, 1.408493", \
                        "0.067665, 0.075412, 0.095128, 0.145994, 0.275132, 0.598213, 1.408495", \
                        "0.083379, 0.090787, 0.108553, 0.154642, 0.277031, 0.598206, 1.408494", \
                        "0.124785, 0.133276, 0.153539, 0.200170, 0.308923, 0.605531, 1.408491", \
                        "0.214500, 0.225503, 0.251179, 0.307297, 0.426161, 0.691010, 1.425831");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.099314, 0.102095, 0.108744, 0.124143, 0.159253, 0.241598, 0.444175", \
                        "0.104140, 0.106916, 0.113548, 0.128939, 0.164048, 0.246391, 0.448966", \
                        "0.117109, 0.119889, 0.126537, 0.141922, 0.177013, 0.259338, 0.461905", \
                        "0.149090, 0.151876, 0.158534, 0.173956, 0.209130, 0.291459, 0.494020", \
                        "0.214398, 0.217360, 0.224354, 0.240284, 0.275927, 0.358473, 0.561096", \
                        "0.320686, 0.324269, 0.332477, 0.350204, 0.387909, 0.472024, 0.675230", \
                        "0.490408, 0.495130, 0.505786, 0.527850, 0.570803, 0.658845, 0.863183");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.029830, 0.032715, 0.039834, 0.057035, 0.098986, 0.204567, 0.473543", \
                        "0.029821, 0.032769, 0.039919, 0.057077, 0.099001, 0.204584, 0.473549", \
                        "0.029854, 0.032775, 0.039899, 0.057213, 0.099232, 0.204655, 0.473576", \
                        "0.029899, 0.032802, 0.039946, 0.057229, 0.099334, 0.204694, 0.473595", \
                        "0.032441, 0.035214, 0.042145, 0.058839, 0.100085, 0.204885, 0.473593", \
                        "0.040415, 0.043026, 0.049478, 0.065220, 0.104603, 0.207278, 0.474178", \
                        "0.055201, 0.057908, 0.064418, 0.079591, 0.116412, 0.213163, 0.475877");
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
            capacitance : 0.0024493;
            rise_capacitance : 0.0024435;
            fall_capacitance : 0.0024551;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025002;
            rise_capacitance : 0.0025003;
            fall_capacitance : 0.0025001;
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
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.063903, 0.074854, 0.100078, 0.158263, 0.293797, 0.612096, 1.362024", \
                        "0.068556, 0.079446, 0.104736, 0.163271, 0.299314, 0.618004, 1.368152", \
                        "0.081024, 0.091731, 0.116763, 0.175219, 0.311637, 0.630851, 1.381408", \
                        "0.108351, 0.119071, 0.143856, 0.201902, 0.338108, 0.657718, 1.408857", \
                        "0.156955, 0.171346, 0.201594, 0.262899, 0.398836, 0.718285, 1.469837", \
                        "0.237837, 0.259913, 0.303793, 0.385748, 0.538750, 0.858866, 1.610551", \
                        "0.373868, 0.408136, 0.476353, 0.600201, 0.811084, 1.180958, 1.936202");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.051792, 0.065961, 0.099327, 0.177896, 0.363025, 0.799501, 1.828885", \
                        "0.051804, 0.065964, 0.099333, 0.177912, 0.363031, 0.799508, 1.828892", \
                        "0.051848, 0.065981, 0.099331, 0.177899, 0.363032, 0.799520, 1.828899", \
                        "0.055566, 0.068531, 0.100032, 0.177916, 0.363061, 0.799537, 1.828906", \
                        "0.074547, 0.087221, 0.115206, 0.185065, 0.363188, 0.799529, 1.828903", \
                        "0.116874, 0.131195, 0.162437, 0.229990, 0.387022, 0.801255, 1.828906", \
                        "0.197129, 0.216187, 0.256549, 0.337003, 0.498427, 0.862580, 1.833722");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.018102, 0.020637, 0.026323, 0.039089, 0.068254, 0.136146, 0.295615", \
                        "0.023025, 0.025497, 0.031135, 0.043862, 0.073036, 0.140936, 0.300409", \
                        "0.033267, 0.036362, 0.042643, 0.055275, 0.084364, 0.152234, 0.311704", \
                        "0.046669, 0.051497, 0.061274, 0.079427, 0.111011, 0.178759, 0.338174", \
                        "0.060865, 0.068453, 0.083869, 0.112512, 0.161411, 0.240437, 0.399419", \
                        "0.067087, 0.079070, 0.103504, 0.149034, 0.226509, 0.350160, 0.541848", \
                        "0.039517, 0.058447, 0.097197, 0.169670, 0.293197, 0.489366, 0.789462");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.013303, 0.016228, 0.023038, 0.038926, 0.076483, 0.165261, 0.374749", \
                        "0.013330, 0.016120, 0.022884, 0.038975, 0.076507, 0.165274, 0.374759", \
                        "0.018449, 0.020745, 0.026000, 0.040008, 0.076640, 0.165388, 0.374784", \
                        "0.029698, 0.033148, 0.040061, 0.052970, 0.082467, 0.165455, 0.374774", \
                        "0.049858, 0.055202, 0.065730, 0.084804, 0.117517, 0.183216, 0.375246", \
                        "0.085715, 0.094326, 0.111040, 0.140561, 0.189329, 0.268034, 0.419870", \
                        "0.149751, 0.163993, 0.191328, 0.238660, 0.314615, 0.433009, 0.618992");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.051166, 0.062373, 0.087950, 0.146468, 0.282221, 0.600635, 1.350616", \
                        "0.054345, 0.065447, 0.091091, 0.150043, 0.286456, 0.605372, 1.355634", \
                        "0.065601, 0.076406, 0.101664, 0.160498, 0.297308, 0.616895, 1.367672", \
                        "0.094355, 0.105489, 0.130066, 0.188183, 0.324661, 0.644671, 1.396164", \
                        "0.143454, 0.160622, 0.194418, 0.256194, 0.391446, 0.710770, 1.462553", \
                        "0.223401, 0.249470, 0.301027, 0.394003, 0.550396, 0.867451, 1.617904", \
                        "0.363356, 0.400857, 0.476776, 0.617186, 0.854566, 1.235616, 1.981700");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.051757, 0.065945, 0.099327, 0.177897, 0.363025, 0.799501, 1.828885", \
                        "0.051716, 0.065929, 0.099325, 0.177901, 0.363029, 0.799511, 1.828891", \
                        "0.051373, 0.065775, 0.099302, 0.177901, 0.363048, 0.799529, 1.828902", \
                        "0.060584, 0.071891, 0.101224, 0.177866, 0.363048, 0.799527, 1.828902", \
                        "0.088307, 0.101753, 0.127633, 0.189826, 0.363104, 0.799537, 1.828906", \
                        "0.134476, 0.153387, 0.190539, 0.259206, 0.399869, 0.800738, 1.828905", \
                        "0.208293, 0.236800, 0.293287, 0.394061, 0.563412, 0.892996, 1.832414");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.015337, 0.017667, 0.022995, 0.035295, 0.064019, 0.131572, 0.290794", \
                        "0.020100, 0.022469, 0.027875, 0.040229, 0.069023, 0.136611, 0.295853", \
                        "0.027734, 0.031453, 0.038630, 0.051640, 0.080441, 0.148034, 0.307295", \
                        "0.036241, 0.042223, 0.053746, 0.073924, 0.106996, 0.174554, 0.333803", \
                        "0.042271, 0.051836, 0.070298, 0.102586, 0.154759, 0.236126, 0.395002", \
                        "0.035246, 0.050540, 0.080045, 0.131658, 0.214866, 0.342835, 0.537265", \
                        "-0.013801, 0.010561, 0.057649, 0.140112, 0.273064, 0.476632, 0.781713");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values ("0.009483, 0.012330, 0.019115, 0.035043, 0.072687, 0.161472, 0.370889", \
                        "0.010293, 0.012815, 0.019160, 0.035090, 0.072731, 0.161492, 0.370891", \
                        "0.016147, 0.018620, 0.023541, 0.036789, 0.072891, 0.161519, 0.370942", \
                        "0.027276, 0.030843, 0.037959, 0.051097, 0.079617, 0.161804, 0.370958", \
                        "0.047557, 0.053097, 0.063796, 0.082956, 0.115673, 0.180430, 0.371466", \
                        "0.084210, 0.093005, 0.109819, 0.139201, 0.187705, 0.266249, 0.417083", \
                        "0.151925, 0.165955, 0.192681, 0.238943, 0.313800, 0.431439, 0.617194");
                }
            }
        }
    }
}
