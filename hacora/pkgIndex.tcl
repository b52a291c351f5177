package ifneeded hacora 0.1 [list apply {{dir} {
    foreach part {design netlist spec tables probit noise plan wiring} {
        source [file join $dir $part.tcl]
    }
    package provide hacora 0.1
}} $dir]
