package ifneeded nanotagcells 0.1 [list source [file join $dir nanotagcells.tcl]]
