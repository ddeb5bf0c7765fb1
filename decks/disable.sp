* lagchar three-state disable @CELL@ @ARC@ @CORNER@
@MODELS@
.temp @TEMP@
.include "@NETLIST@"
@OPTIONS@

vpwr VPWR 0 @VDD@
vgnd VGND 0 0
vpb VPB 0 @VPB@
vnb VNB 0 @VNB@
vin @RELATED@ 0 pwl(0 @START_V@ 1 @START_V@)
@SIDE_SOURCES@
xdut @PORTS@ @CELL@@SHIFTS@
cload @OUTPUT@ 0 1f

* An ideal source holds the output between the rails, at half the swing in
* the libraries, and the delay ends when the cell's current into it has
* fallen to a fraction of its enabled value. A pull resistor would time its
* own RC instead of the cell.
vhold @OUTPUT@ 0 @HOLD_V@

.control
set noaskquit
set numdgt=10
@POINTS@
.endc
.end
