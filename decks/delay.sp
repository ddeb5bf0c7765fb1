* lagchar delay @CELL@ @ARC@ @CORNER@
.lib "@MODELS@" @PROCESS@
.temp @TEMP@
.include "@NETLIST@"

.param ramp=1n load=1f start=0 end=@VDD@
vpwr VPWR 0 @VDD@
vgnd VGND 0 0
vpb VPB 0 @VPB@
vnb VNB 0 @VNB@
vin @RELATED@ 0 pwl(0 {start} @TSTART@ {start} {@TSTART@+ramp} {end})
@SIDE_SOURCES@
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}

.control
set noaskquit
set numdgt=10
@POINTS@
.endc
.end
