package ifneeded cssar 1.0 [list source [file join $dir cssar.tcl]]
