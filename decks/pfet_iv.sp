* lagchar pfet I-V threshold shift study @CORNER@
@MODELS@
.temp @TEMP@

* Source and body sit at 0 V, so the gate and drain sources give Vgs and Vds
vg g 0 0
vshift gi g 0
vd d 0 0
vs s 0 0
vb b 0 0
X0 d gi s b sky130_fd_pr__pfet_01v8_hvt w=@WIDTH@ l=@LENGTH@

.control
set noaskquit
set numdgt=10

* The kit sets the inner device's delvto from its process and mismatch
* expression, so the delvto runs add to the value read here.
let base = @m.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]
print base

* fresh and gate-series source
foreach drain @DRAINS@
  alter vd dc = $drain
  alter vshift dc = 0
  dc vg @FRESH_TOP@ @BOTTOM@ @STEP@
  echo lagchar_curve fresh $drain 0
  print i(vd)
  destroy all
  foreach shift @SHIFTS@
    alter vshift dc = $shift
    dc vg @TOP@ @BOTTOM@ @STEP@
    echo lagchar_curve series $drain $shift
    print i(vd)
    destroy all
  end
end
alter vshift dc = 0

* Instance delvto. A pfet's vth0 is negative, so lowering delvto makes |Vt|
* larger. The value is set from the base vector, because $& substitution
* keeps only six digits.
foreach drain @DRAINS@
  alter vd dc = $drain
  foreach shift @SHIFTS@
    alter @m.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] = base - $shift
    let now = @m.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]
    print now
    dc vg @TOP@ @BOTTOM@ @STEP@
    echo lagchar_curve delvto $drain $shift
    print i(vd)
    destroy all
  end
end
.endc
.end
