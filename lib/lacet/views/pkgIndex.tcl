package ifneeded lacet::views 0.1 [list apply {{dir} {
    foreach file {libread liberty svg datasheet} {
        uplevel #0 [list source [file join $dir $file.tcl]]
    }
    package provide lacet::views 0.1
}} $dir]
