package ifneeded crossings 1.0 [list source [file join $dir crossings.tcl]]
