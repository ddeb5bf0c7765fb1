* made-up model library with three sections

.lib tt_mm
.param mismatch_factor=1
.include parts/fet_tt_mm.spice
.endl tt_mm

.LIB tt
.param corner_factor=1
.include parts/fet_tt.spice
.INC 'parts/shared.spice'
.include "../cases/parts/res_tt.spice"
.lib parts/legacy.lib.spice tt
.include /tmp/made_up_models/absolute.spice
.endl tt

.lib ss
.param corner_factor=2
.include parts/fet_ss.spice
.endl ss
