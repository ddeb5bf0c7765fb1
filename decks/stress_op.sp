* lagchar stress operating points @CELL@ @CORNER@
@MODELS@
.temp @TEMP@
.include "@NETLIST@"

vpwr VPWR 0 @VDD@
vgnd VGND 0 0
vpb VPB 0 @VPB@
vnb VNB 0 @VNB@
@INPUT_SOURCES@
xdut @PORTS@ @CELL@

.control
set noaskquit
set numdgt=10
@STATES@
.endc
.end
