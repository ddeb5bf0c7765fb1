* mux2i_1 ports only, in another order than the kit's
.subckt sky130_fd_sc_hd__mux2i_1 Y VPWR S VGND A1 VPB A0 VNB
.ends
