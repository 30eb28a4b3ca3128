package ifneeded lacet::device 0.1 [list apply {{dir} {
    foreach file {devices sweep offsweep lm acm figures fit terms capacitance swing veriloga models devbench report} {
        uplevel #0 [list source [file join $dir $file.tcl]]
    }
    package provide lacet::device 0.1
}} $dir]
