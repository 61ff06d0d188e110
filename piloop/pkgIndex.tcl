package ifneeded piloop 0.1 [list source [file join $dir piloop.tcl]]
