* made-up cell with two outputs of unequal drive
.subckt two_output_cell A B Y Z VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X4 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15
X5 VGND Y Z VNB sky130_fd_pr__nfet_01v8 w=1.8 l=0.3
.ends
