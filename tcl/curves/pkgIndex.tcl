package ifneeded curves 1.0 [list source [file join $dir curves.tcl]]
