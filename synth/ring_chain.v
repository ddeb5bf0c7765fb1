// The ring's eleven nor2_1 stages as an open chain, for OpenSTA
module ring_chain (a, enb, y);
    input  a;
    input  enb;
    output y;

    wire [10:1] stage_y;

    sky130_fd_sc_hd__nor2_1 stage1  (.A(a), .B(enb), .Y(stage_y[1]));
    sky130_fd_sc_hd__nor2_1 stage2  (.A(stage_y[1]), .B(enb), .Y(stage_y[2]));
    sky130_fd_sc_hd__nor2_1 stage3  (.A(stage_y[2]), .B(enb), .Y(stage_y[3]));
    sky130_fd_sc_hd__nor2_1 stage4  (.A(stage_y[3]), .B(enb), .Y(stage_y[4]));
    sky130_fd_sc_hd__nor2_1 stage5  (.A(stage_y[4]), .B(enb), .Y(stage_y[5]));
    sky130_fd_sc_hd__nor2_1 stage6  (.A(stage_y[5]), .B(enb), .Y(stage_y[6]));
    sky130_fd_sc_hd__nor2_1 stage7  (.A(stage_y[6]), .B(enb), .Y(stage_y[7]));
    sky130_fd_sc_hd__nor2_1 stage8  (.A(stage_y[7]), .B(enb), .Y(stage_y[8]));
    sky130_fd_sc_hd__nor2_1 stage9  (.A(stage_y[8]), .B(enb), .Y(stage_y[9]));
    sky130_fd_sc_hd__nor2_1 stage10 (.A(stage_y[9]), .B(enb), .Y(stage_y[10]));
    sky130_fd_sc_hd__nor2_1 stage11 (.A(stage_y[10]), .B(enb), .Y(y));

endmodule
