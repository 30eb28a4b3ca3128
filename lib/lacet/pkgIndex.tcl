package ifneeded lacet 0.1 [list apply {{dir} {
    foreach file {common kit netlist logic libread runner devices sweep lm acm figures fit devbench table char liberty path bench report} {
        uplevel #0 [list source [file join $dir $file.tcl]]
    }
    package provide lacet 0.1
}} $dir]
