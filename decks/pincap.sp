* lagchar pin capacitance @CELL@ @CORNER@
@MODELS@
.temp @TEMP@
.include "@NETLIST@"
@OPTIONS@

vpwr VPWR 0 @VDD@
vgnd VGND 0 0
vpb VPB 0 @VPB@
vnb VNB 0 @VNB@
@INPUT_SOURCES@
xdut @PORTS@ @CELL@@SHIFTS@
@OUTPUT_LOADS@

.control
set noaskquit
set numdgt=10
@POINTS@
.endc
.end
