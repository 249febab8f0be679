package ifneeded blockmodel 1.0 [list source [file join $dir blockmodel.tcl]]
