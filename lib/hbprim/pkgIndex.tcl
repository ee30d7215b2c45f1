package ifneeded hbprim 0.1 [list source [file join $dir hbprim.tcl]]
