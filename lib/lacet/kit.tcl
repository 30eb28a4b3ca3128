# Kit paths

namespace eval ::lacet::kit {
    variable variant sky130A
    variable library sky130_fd_sc_hd
}

proc ::lacet::kit::root {} {
    variable variant
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::lacet::fail PDK_ROOT environment "is not set"
    }
    set path [file join $::env(PDK_ROOT) $variant]
    if {![file isdirectory [file join $path libs.ref]]} {
        ::lacet::fail $::env(PDK_ROOT) $variant "holds no kit (no $variant/libs.ref)"
    }
    return $path
}

proc ::lacet::kit::path {kind} {
    variable library
    set root [root]
    set reference [file join $root libs.ref $library]
    switch -- $kind {
        spice   { set path [file join $reference spice $library.spice] }
        liberty { set path [file join $reference lib ${library}__tt_025C_1v80.lib] }
        lef     { set path [file join $reference lef $library.lef] }
        models  { set path [file join $root libs.tech combined sky130.lib.spice] }
        default { ::lacet::fail kit $kind "unknown kit file kind" }
    }
    if {![file readable $path]} {
        ::lacet::fail $path $kind "kit file is missing"
    }
    return $path
}

# List the model files that the tt section of the combined library includes
proc ::lacet::kit::model_files {{section tt}} {
    set library [path models]
    set directory [file dirname $library]
    set files [list $library]
    set inside 0
    foreach line [split [::lacet::read_text $library] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> name]} {
            set inside [expr {$name eq $section}]
        } elseif {[regexp -nocase {^\.endl} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend files [file join $directory $name]
        }
    }
    if {[llength $files] < 2} {
        ::lacet::fail $library $section "no section with included model files"
    }
    return $files
}
