package ifneeded impaq 0.1 [list apply {{dir} {
    foreach file {raw.tcl deck.tcl signal.tcl zeroif.tcl timing.tcl twotone.tcl} {
        source [file join $dir $file]
    }
    package provide impaq 0.1
}} $dir]
