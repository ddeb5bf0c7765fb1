/* Made-up disable tables for the accuracy report tests, on the kit's tt grid. */
library ("lagchar_tt_025C_1v80") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__ebufn_2") {
        pin ("Z") {
            direction : "output";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000", \
                        "0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000", \
                        "0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000", \
                        "0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000", \
                        "0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000", \
                        "0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000", \
                        "0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000, 0.100000");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0032537000, 0.0040093800, 0.0059071700, 0.0106732000, 0.0226425000, 0.0527016000, 0.1281910000");
                    values ("0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000", \
                        "0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000", \
                        "0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000", \
                        "0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000", \
                        "0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000", \
                        "0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000", \
                        "0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000, 0.020000");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
}
