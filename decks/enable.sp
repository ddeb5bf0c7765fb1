* lagchar three-state enable @CELL@ @ARC@ @CORNER@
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
@START_STATE@

.control
set noaskquit
set numdgt=10
@POINTS@
.endc
.end
