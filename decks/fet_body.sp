* lagchar body-effect threshold sweep @MODEL@ @CORNER@
@MODELS@
.temp @TEMP@

* Source sits at 0 V, so the gate, drain and body sources give Vgs, Vds and Vbs
vg g 0 0
vd d 0 @DRAIN@
vs s 0 0
vb b 0 0
X0 d g s b @MODEL@ w=@WIDTH@ l=@LENGTH@

.control
set noaskquit
set numdgt=10

* Each body voltage gets one gate sweep from the off end, 0 V, toward the supply
foreach body @BODIES@
  alter vb dc = $body
  dc vg 0 @GATE_END@ @STEP@
  echo lagchar_body $body
  print i(vd)
  destroy all
end
.endc
.end
