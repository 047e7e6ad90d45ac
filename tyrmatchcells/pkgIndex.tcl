package ifneeded tyrmatchcells 0.1 [list source [file join $dir tyrmatchcells.tcl]]
