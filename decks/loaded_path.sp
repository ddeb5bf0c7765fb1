* lagchar @CASE@ path @CORNER@ @PROCESS@ @TEMP@C supply @VDD@ slew @SLEW@ step @STEP@
@MODELS@
.temp @TEMP@
@INCLUDES@

vpwr VPWR 0 @VDD@
vgnd VGND 0 0
vpb VPB 0 @VPB@
vnb VNB 0 @VNB@

vin @INPUT@ 0 pwl(0 0 @RISE_START@ 0 @RISE_END@ @VDD@ @FALL_START@ @VDD@ @FALL_END@ 0)
@SIDE_SOURCES@

@INSTANCES@

.control
set noaskquit
set numdgt=10
tran @STEP@ @TSTOP@ 0 @STEP@
@MEASURES@
.endc
.end
