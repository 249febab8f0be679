package ifneeded logicmeas 1.0 [list source [file join $dir logicmeas.tcl]]
