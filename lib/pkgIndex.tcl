package ifneeded cumsize 0.1 [list source [file join $dir cumsize.tcl]]
