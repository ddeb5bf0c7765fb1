* sky130_fd_sc_hd__nor2_1 extraction with the line of device X2 cut short
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 a_109_297# B Y VPB w=1 l=0.15
X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
C0 VPWR A 0.05789f
C1 VPWR B 0.0166f
C2 VPWR VGND 0.03144f
C3 A B 0.05841f
C4 VPWR a_109_297# 0.01162f
C5 VGND A 0.05098f
C6 VPWR VPB 0.0536f
C7 VGND B 0.04768f
C8 VPB A 0.04146f
C9 VPWR Y 0.09969f
C10 VPB B 0.0367f
C11 a_109_297# VGND 0.00128f
C12 Y A 0.04707f
C13 VPB VGND 0.00456f
C14 Y B 0.08765f
C15 Y VGND 0.15455f
C16 Y a_109_297# 0.01129f
C17 Y VPB 0.01392f
C18 VGND VNB 0.26093f
C19 VPWR VNB 0.2048f
C20 Y VNB 0.06051f
C21 A VNB 0.11585f
C22 B VNB 0.10959f
C23 VPB VNB 0.33898f
.ends
