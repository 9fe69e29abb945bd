package ifneeded sutau 0.1 [list source [file join $dir sutau.tcl]]
