* nor2_1 with its ports in another order than the kit's
.subckt sky130_fd_sc_hd__nor2_1 Y VPWR B VNB A VGND VPB dvt_X0=0
X0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 n1 B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
