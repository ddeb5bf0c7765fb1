* made-up model library whose first section runs into the next
.lib tt
.include parts/fet_tt.spice

.lib ss
.include parts/fet_ss.spice
.endl ss
