package ifneeded lagchar 0.1 [list source [file join $dir lagchar.tcl]]
