* fa_1 output pfet gates with every input low, and with A and B high
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.param va=0 vb=0
vpwr VPWR 0 1.8
vgnd VGND 0 0
vpb VPB 0 1.8
vnb VNB 0 0
va A 0 {va}
vb B 0 {vb}
vc CIN 0 0
x1 A B CIN VGND VNB VPB VPWR COUT SUM sky130_fd_sc_hd__fa_1
.control
op
print v(x1.a_76_199#) v(x1.a_995_47#) v(cout) v(sum)
alterparam va=1.8
alterparam vb=1.8
reset
op
print v(x1.a_76_199#) v(x1.a_995_47#) v(cout) v(sum)
.endc
.end
