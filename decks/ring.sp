* lagchar ring @STAGES@ x @CELL@ @PROCESS@ @TEMP@C supply @VDD@ rbb @RBB@ step @STEP@
@MODELS@
.temp @TEMP@
.include "@NETLIST@"

vpwr VPWR 0 @VDD@
vgnd VGND 0 0
vpb VPB 0 @VPB@
vnb VNB 0 @VNB@

* Stage 1 is released last, so that the ring starts from a clean edge and
* not from the balance point where one common release leaves every stage
venb enb 0 pwl(0 @VDD@ @RELEASE@ @VDD@ @RELEASE_END@ 0)
venb1 enb1 0 pwl(0 @VDD@ @FIRST_RELEASE@ @VDD@ @FIRST_RELEASE_END@ 0)
@STAGE_LINES@

.control
set noaskquit
set numdgt=10
@RUN@
@MEASURES@
.endc
.end
