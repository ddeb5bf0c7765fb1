* made-up model library whose last section has no end
.lib ss
.include parts/fet_ss.spice
.endl ss

.lib tt
.include parts/fet_tt.spice
