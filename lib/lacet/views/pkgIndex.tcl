package ifneeded lacet::views 0.1 [list apply {{dir} {
    foreach file {libread liberty svg datasheet verilog proof mapping} {
        uplevel #0 [list source [file join $dir $file.tcl]]
    }
    package provide lacet::views 0.1
}} $dir]
