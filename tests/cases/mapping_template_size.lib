/* Written by tests/cases/mapping_libs.tcl. Made-up tables for the mapping tests, no value is measured. */
library ("mapping_template_size") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1852;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0218, 0.0258, 0.0364, 0.0643, 0.1391, 0.3399, 0.8796", \
                            "0.0235, 0.0276, 0.0384, 0.0667, 0.1422, 0.3440, 0.8855", \
                            "0.0272, 0.0315, 0.0427, 0.0715, 0.1480, 0.3515, 0.8956", \
                            "0.0353, 0.0400, 0.0517, 0.0815, 0.1595, 0.3654, 0.9135", \
                            "0.0537, 0.0589, 0.0714, 0.1026, 0.1828, 0.3924, 0.9467", \
                            "0.0955, 0.1014, 0.1152, 0.1485, 0.2321, 0.4474, 1.0109", \
                            "0.1908, 0.1978, 0.2136, 0.2500, 0.3389, 0.5627, 1.1403");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0201, 0.0281, 0.0498, 0.1076, 0.2634, 0.6828, 1.8125", \
                            "0.0209, 0.0291, 0.0510, 0.1092, 0.2656, 0.6860, 1.8175", \
                            "0.0226, 0.0310, 0.0533, 0.1120, 0.2694, 0.6915, 1.8256", \
                            "0.0262, 0.0349, 0.0577, 0.1174, 0.2763, 0.7008, 1.8389", \
                            "0.0340, 0.0432, 0.0669, 0.1279, 0.2891, 0.7173, 1.8616", \
                            "0.0515, 0.0614, 0.0864, 0.1495, 0.3141, 0.7480, 1.9015", \
                            "0.0907, 0.1018, 0.1287, 0.1950, 0.3648, 0.8072, 1.9748");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0147, 0.0173, 0.0241, 0.0420, 0.0896, 0.2170, 0.5585", \
                            "0.0160, 0.0187, 0.0258, 0.0440, 0.0923, 0.2207, 0.5640", \
                            "0.0187, 0.0217, 0.0291, 0.0480, 0.0973, 0.2273, 0.5732", \
                            "0.0248, 0.0281, 0.0361, 0.0558, 0.1066, 0.2391, 0.5890", \
                            "0.0384, 0.0422, 0.0510, 0.0721, 0.1252, 0.2614, 0.6174", \
                            "0.0691, 0.0736, 0.0838, 0.1070, 0.1634, 0.3053, 0.6706", \
                            "0.1389, 0.1446, 0.1566, 0.1830, 0.2447, 0.3951, 0.7745");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0118, 0.0165, 0.0291, 0.0624, 0.1518, 0.3919, 1.0377", \
                            "0.0124, 0.0172, 0.0300, 0.0637, 0.1537, 0.3949, 1.0425", \
                            "0.0135, 0.0185, 0.0317, 0.0659, 0.1570, 0.3997, 1.0500", \
                            "0.0157, 0.0210, 0.0348, 0.0699, 0.1625, 0.4077, 1.0619", \
                            "0.0203, 0.0262, 0.0407, 0.0773, 0.1721, 0.4210, 1.0814", \
                            "0.0304, 0.0370, 0.0528, 0.0915, 0.1897, 0.4443, 1.1139", \
                            "0.0526, 0.0604, 0.0782, 0.1199, 0.2234, 0.4865, 1.1703");
                }
            }
        }
    }
    cell ("nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A|!B)";
            max_capacitance : 0.1031;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0252, 0.0296, 0.0412, 0.0721, 0.1549, 0.3773, 0.9753", \
                            "0.0270, 0.0315, 0.0434, 0.0746, 0.1581, 0.3816, 0.9813", \
                            "0.0310, 0.0357, 0.0479, 0.0798, 0.1643, 0.3893, 0.9917", \
                            "0.0398, 0.0449, 0.0577, 0.0904, 0.1764, 0.4039, 1.0103", \
                            "0.0598, 0.0653, 0.0790, 0.1131, 0.2014, 0.4326, 1.0451", \
                            "0.1052, 0.1115, 0.1265, 0.1627, 0.2543, 0.4912, 1.1130", \
                            "0.2090, 0.2165, 0.2333, 0.2727, 0.3696, 0.6150, 1.2509");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0231, 0.0319, 0.0559, 0.1199, 0.2925, 0.7572, 2.0094", \
                            "0.0239, 0.0329, 0.0572, 0.1215, 0.2948, 0.7606, 2.0144", \
                            "0.0257, 0.0349, 0.0596, 0.1245, 0.2987, 0.7661, 2.0227", \
                            "0.0296, 0.0391, 0.0643, 0.1301, 0.3059, 0.7757, 2.0363", \
                            "0.0381, 0.0481, 0.0741, 0.1413, 0.3193, 0.7929, 2.0596", \
                            "0.0570, 0.0678, 0.0951, 0.1643, 0.3458, 0.8250, 2.1010", \
                            "0.0996, 0.1116, 0.1408, 0.2132, 0.3999, 0.8877, 2.1777");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0226, 0.0264, 0.0366, 0.0633, 0.1349, 0.3271, 0.8435", \
                            "0.0242, 0.0281, 0.0385, 0.0656, 0.1379, 0.3311, 0.8492", \
                            "0.0275, 0.0317, 0.0424, 0.0701, 0.1434, 0.3382, 0.8590", \
                            "0.0350, 0.0395, 0.0508, 0.0794, 0.1542, 0.3514, 0.8763", \
                            "0.0518, 0.0568, 0.0689, 0.0989, 0.1759, 0.3769, 0.9078", \
                            "0.0899, 0.0956, 0.1090, 0.1411, 0.2215, 0.4282, 0.9684", \
                            "0.1767, 0.1836, 0.1989, 0.2341, 0.3198, 0.5350, 1.0893");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0182, 0.0252, 0.0440, 0.0941, 0.2291, 0.5923, 1.5705", \
                            "0.0188, 0.0260, 0.0450, 0.0955, 0.2312, 0.5954, 1.5753", \
                            "0.0201, 0.0274, 0.0469, 0.0979, 0.2346, 0.6005, 1.5830", \
                            "0.0227, 0.0304, 0.0504, 0.1023, 0.2405, 0.6088, 1.5954", \
                            "0.0283, 0.0365, 0.0573, 0.1107, 0.2510, 0.6231, 1.6158", \
                            "0.0406, 0.0495, 0.0716, 0.1270, 0.2709, 0.6486, 1.6505", \
                            "0.0680, 0.0780, 0.1021, 0.1606, 0.3097, 0.6960, 1.7120");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0230, 0.0273, 0.0388, 0.0690, 0.1503, 0.3683, 0.9547", \
                            "0.0247, 0.0291, 0.0408, 0.0715, 0.1534, 0.3725, 0.9606", \
                            "0.0284, 0.0330, 0.0451, 0.0763, 0.1592, 0.3799, 0.9707", \
                            "0.0365, 0.0415, 0.0541, 0.0863, 0.1706, 0.3938, 0.9886", \
                            "0.0549, 0.0604, 0.0738, 0.1074, 0.1940, 0.4209, 1.0218", \
                            "0.0967, 0.1029, 0.1176, 0.1532, 0.2433, 0.4758, 1.0860", \
                            "0.1920, 0.1993, 0.2160, 0.2547, 0.3500, 0.5912, 1.2154");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0213, 0.0300, 0.0536, 0.1163, 0.2855, 0.7412, 1.9688", \
                            "0.0221, 0.0310, 0.0548, 0.1179, 0.2877, 0.7445, 1.9739", \
                            "0.0238, 0.0328, 0.0570, 0.1207, 0.2916, 0.7499, 1.9820", \
                            "0.0274, 0.0368, 0.0615, 0.1261, 0.2984, 0.7592, 1.9953", \
                            "0.0352, 0.0451, 0.0707, 0.1366, 0.3113, 0.7758, 2.0180", \
                            "0.0527, 0.0633, 0.0901, 0.1582, 0.3362, 0.8064, 2.0579", \
                            "0.0919, 0.1037, 0.1324, 0.2036, 0.3869, 0.8657, 2.1312");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0204, 0.0241, 0.0338, 0.0593, 0.1278, 0.3113, 0.8043", \
                            "0.0218, 0.0256, 0.0356, 0.0615, 0.1306, 0.3151, 0.8100", \
                            "0.0249, 0.0289, 0.0392, 0.0657, 0.1358, 0.3220, 0.8195", \
                            "0.0317, 0.0360, 0.0469, 0.0743, 0.1459, 0.3345, 0.8360", \
                            "0.0469, 0.0517, 0.0634, 0.0922, 0.1660, 0.3584, 0.8660", \
                            "0.0813, 0.0868, 0.0998, 0.1307, 0.2080, 0.4059, 0.9228", \
                            "0.1596, 0.1663, 0.1812, 0.2152, 0.2977, 0.5043, 1.0353");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0166, 0.0233, 0.0413, 0.0891, 0.2180, 0.5648, 1.4987", \
                            "0.0172, 0.0240, 0.0422, 0.0905, 0.2200, 0.5679, 1.5035", \
                            "0.0184, 0.0254, 0.0440, 0.0928, 0.2234, 0.5728, 1.5111", \
                            "0.0208, 0.0281, 0.0473, 0.0970, 0.2291, 0.5810, 1.5232", \
                            "0.0259, 0.0337, 0.0537, 0.1048, 0.2391, 0.5948, 1.5431", \
                            "0.0371, 0.0457, 0.0669, 0.1201, 0.2579, 0.6192, 1.5768", \
                            "0.0619, 0.0716, 0.0948, 0.1512, 0.2941, 0.6640, 1.6357");
                }
            }
        }
    }
    cell ("nor2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            max_capacitance : 0.0720;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0389, 0.0471, 0.0691, 0.1277, 0.2857, 0.7111, 1.8572", \
                            "0.0413, 0.0495, 0.0718, 0.1307, 0.2894, 0.7159, 1.8637", \
                            "0.0464, 0.0549, 0.0775, 0.1371, 0.2968, 0.7248, 1.8753", \
                            "0.0581, 0.0669, 0.0900, 0.1505, 0.3117, 0.7422, 1.8967", \
                            "0.0844, 0.0937, 0.1178, 0.1796, 0.3430, 0.7773, 1.9379", \
                            "0.1446, 0.1547, 0.1800, 0.2439, 0.4107, 0.8506, 2.0205", \
                            "0.2824, 0.2936, 0.3208, 0.3879, 0.5600, 1.0084, 2.1924");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0370, 0.0537, 0.0995, 0.2216, 0.5522, 1.4433, 3.8463", \
                            "0.0380, 0.0549, 0.1009, 0.2235, 0.5546, 1.4468, 3.8515", \
                            "0.0403, 0.0574, 0.1038, 0.2269, 0.5591, 1.4529, 3.8602", \
                            "0.0453, 0.0627, 0.1096, 0.2337, 0.5673, 1.4636, 3.8750", \
                            "0.0563, 0.0743, 0.1220, 0.2474, 0.5833, 1.4833, 3.9008", \
                            "0.0811, 0.0998, 0.1488, 0.2763, 0.6157, 1.5213, 3.9481", \
                            "0.1374, 0.1572, 0.2081, 0.3388, 0.6834, 1.5975, 4.0384");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0164, 0.0188, 0.0250, 0.0411, 0.0839, 0.1983, 0.5048", \
                            "0.0176, 0.0201, 0.0265, 0.0430, 0.0865, 0.2019, 0.5102", \
                            "0.0200, 0.0228, 0.0295, 0.0466, 0.0911, 0.2081, 0.5191", \
                            "0.0254, 0.0285, 0.0358, 0.0538, 0.0998, 0.2193, 0.5342", \
                            "0.0374, 0.0410, 0.0491, 0.0685, 0.1167, 0.2400, 0.5610", \
                            "0.0645, 0.0687, 0.0782, 0.0996, 0.1513, 0.2802, 0.6105", \
                            "0.1258, 0.1312, 0.1426, 0.1672, 0.2241, 0.3615, 0.7059");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.6507, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0129, 0.0172, 0.0285, 0.0584, 0.1387, 0.3541, 0.9335", \
                            "0.0134, 0.0178, 0.0294, 0.0597, 0.1406, 0.3571, 0.9382", \
                            "0.0144, 0.0190, 0.0309, 0.0618, 0.1437, 0.3619, 0.9456", \
                            "0.0164, 0.0213, 0.0338, 0.0656, 0.1490, 0.3696, 0.9574", \
                            "0.0206, 0.0260, 0.0393, 0.0725, 0.1581, 0.3824, 0.9763", \
                            "0.0295, 0.0357, 0.0503, 0.0855, 0.1747, 0.4046, 1.0078", \
                            "0.0492, 0.0566, 0.0731, 0.1115, 0.2058, 0.4443, 1.0616");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.4665, 0.6507, 1.0754, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0336, 0.0416, 0.0632, 0.1206, 0.2754, 0.6922, 1.8149", \
                            "0.0357, 0.0438, 0.0656, 0.1234, 0.2789, 0.6967, 1.8212", \
                            "0.0403, 0.0486, 0.0708, 0.1291, 0.2856, 0.7051, 1.8322", \
                            "0.0505, 0.0592, 0.0819, 0.1412, 0.2991, 0.7210, 1.8522", \
                            "0.0737, 0.0828, 0.1064, 0.1671, 0.3273, 0.7529, 1.8902", \
                            "0.1002, 0.1097, 0.1340, 0.1958, 0.3579, 0.7866, 1.9290", \
                            "0.1265, 0.1364, 0.1612, 0.2240, 0.3877, 0.8189, 1.9654", \
                            "0.1870, 0.1975, 0.2234, 0.2879, 0.4545, 0.8904, 2.0447", \
                            "0.2473, 0.2583, 0.2851, 0.3510, 0.5199, 0.9597, 2.1203");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.4665, 0.6507, 1.0754, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0327, 0.0491, 0.0939, 0.2136, 0.5374, 1.4104, 3.7644", \
                            "0.0336, 0.0502, 0.0952, 0.2153, 0.5398, 1.4138, 3.7696", \
                            "0.0357, 0.0524, 0.0979, 0.2185, 0.5440, 1.4196, 3.7780", \
                            "0.0401, 0.0572, 0.1032, 0.2248, 0.5517, 1.4298, 3.7922", \
                            "0.0499, 0.0674, 0.1143, 0.2372, 0.5664, 1.4482, 3.8168", \
                            "0.0609, 0.0789, 0.1264, 0.2505, 0.5816, 1.4665, 3.8401", \
                            "0.0717, 0.0901, 0.1381, 0.2632, 0.5958, 1.4833, 3.8611", \
                            "0.0965, 0.1155, 0.1647, 0.2914, 0.6269, 1.5191, 3.9047", \
                            "0.1212, 0.1406, 0.1907, 0.3189, 0.6567, 1.5527, 3.9446");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.4665, 0.6507, 1.0754, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0132, 0.0154, 0.0212, 0.0361, 0.0757, 0.1815, 0.4647", \
                            "0.0143, 0.0166, 0.0226, 0.0379, 0.0782, 0.1850, 0.4699", \
                            "0.0164, 0.0190, 0.0253, 0.0412, 0.0825, 0.1909, 0.4785", \
                            "0.0211, 0.0240, 0.0309, 0.0477, 0.0905, 0.2013, 0.4930", \
                            "0.0315, 0.0349, 0.0426, 0.0608, 0.1058, 0.2204, 0.5181", \
                            "0.0432, 0.0470, 0.0555, 0.0748, 0.1217, 0.2394, 0.5423", \
                            "0.0548, 0.0590, 0.0680, 0.0882, 0.1367, 0.2569, 0.5640", \
                            "0.0814, 0.0861, 0.0962, 0.1182, 0.1695, 0.2945, 0.6093", \
                            "0.1077, 0.1130, 0.1239, 0.1473, 0.2010, 0.3298, 0.6509");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1225, 0.2823, 0.4665, 0.6507, 1.0754, 1.5000");
                    index_2 ("0.0005, 0.0013, 0.0035, 0.0094, 0.0254, 0.0686, 0.1852");
                    values ("0.0106, 0.0145, 0.0250, 0.0527, 0.1269, 0.3259, 0.8610", \
                            "0.0111, 0.0151, 0.0259, 0.0539, 0.1288, 0.3289, 0.8657", \
                            "0.0120, 0.0162, 0.0273, 0.0560, 0.1318, 0.3335, 0.8730", \
                            "0.0138, 0.0184, 0.0300, 0.0596, 0.1369, 0.3411, 0.8845", \
                            "0.0174, 0.0225, 0.0350, 0.0659, 0.1455, 0.3534, 0.9030", \
                            "0.0214, 0.0270, 0.0401, 0.0722, 0.1537, 0.3647, 0.9194", \
                            "0.0253, 0.0312, 0.0449, 0.0779, 0.1609, 0.3745, 0.9334", \
                            "0.0340, 0.0405, 0.0553, 0.0900, 0.1759, 0.3942, 0.9608", \
                            "0.0425, 0.0495, 0.0652, 0.1013, 0.1896, 0.4117, 0.9846");
                }
            }
        }
    }
}
