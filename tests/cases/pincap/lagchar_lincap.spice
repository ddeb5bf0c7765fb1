* a linear 20 fF input and a resistive output, for the pin capacitance deck
.subckt lagchar_lincap A VGND VNB VPB VPWR Y
c_a A VGND 20f
r_y Y VGND 10k
.ends
