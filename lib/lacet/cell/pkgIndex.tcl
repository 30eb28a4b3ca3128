package ifneeded lacet::cell 0.1 [list apply {{dir} {
    foreach file {netlist logic table char path bench acm report} {
        uplevel #0 [list source [file join $dir $file.tcl]]
    }
    package provide lacet::cell 0.1
}} $dir]
