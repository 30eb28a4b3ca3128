package ifneeded lacet 0.1 [list apply {{dir} {
    foreach file {common kit runner report budget status} {
        uplevel #0 [list source [file join $dir $file.tcl]]
    }
    package provide lacet 0.1
    foreach subsystem {device cell views} {
        package require lacet::$subsystem 0.1
    }
}} $dir]

# Read each subsystem's index, because Tcl looks only one folder below lib/
foreach subsystem {device cell views} {
    set parent $dir
    set dir [file join $parent $subsystem]
    source [file join $dir pkgIndex.tcl]
    set dir $parent
}
