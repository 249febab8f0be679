package ifneeded trimlogic 1.0 [list source [file join $dir trimlogic.tcl]]
