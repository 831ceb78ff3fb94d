package ifneeded ldosizer 0.1 [list apply {{dir} {
    foreach file {sizes.tcl netlist.tcl ngspice.tcl gmid.tcl pass.tcl model.tcl fom.tcl verify.tcl size.tcl temperature.tcl} {
        source [file join $dir $file]
    }
    package provide ldosizer 0.1
}} $dir]
