* lagchar three-state disable @CELL@ @ARC@ @CORNER@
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

* An ideal source holds the output a little inside its driven rail, and the
* delay ends when the cell's current into it has fallen to a tenth. A pull
* resistor would time its own RC instead of the cell.
vhold @OUTPUT@ 0 @HOLD_V@

.control
set noaskquit
set numdgt=10
@POINTS@
.endc
.end
