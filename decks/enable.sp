* lagchar three-state enable @CELL@ @ARC@ @CORNER@
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.include "@NETLIST@"

.param ramp=1n load=1f
vpwr VPWR 0 @VDD@
vgnd VGND 0 0
vpb VPB 0 @VPB@
vnb VNB 0 @VNB@
vin @RELATED@ 0 pwl(0 @START_V@ @TSTART@ @START_V@ {@TSTART@+ramp} @END_V@)
@SIDE_SOURCES@
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}

* the disabled output starts at the rail opposite to where it is driven
.ic v(@OUTPUT@)=@OPPOSITE_V@

.control
set noaskquit
set numdgt=10
@POINTS@
.endc
.end
