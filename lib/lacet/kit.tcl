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
        ::lacet::fail $::env(PDK_ROOT) $variant "holds no kit (no $variant/libs.ref under PDK_ROOT)"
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

# Parameter and include lines of a section of the combined library, the
# includes as absolute paths
proc ::lacet::kit::section {{name tt}} {
    set library [path models]
    set directory [file dirname $library]
    set lines {}
    set inside 0
    set number 0
    set opened [dict create]
    foreach line [split [::lacet::read_text $library] \n] {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> section]} {
            # ngspice's .lib reads the first section of a name only, and the
            # copier would merge both, so a repeated name stops the run
            if {[dict exists $opened $section]} {
                ::lacet::fail $library "line $number" \
                    "section $section opens a second time (first at line [dict get $opened $section])"
            }
            dict set opened $section $number
            set inside [expr {$section eq $name}]
        } elseif {[regexp -nocase {^\.endl} $line]} {
            set inside 0
        } elseif {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        } elseif {[regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?$} $line -> file]} {
            lappend lines [list include [file join $directory $file]]
        } elseif {[regexp -nocase {^\.param\s} $line]} {
            lappend lines [list param $line]
        } else {
            # the lines are copied into each deck, so anything else the
            # section might do through .lib must not be lost silently
            ::lacet::fail $library "line $number" "section $name holds a line that decks cannot copy: $line"
        }
    }
    if {![llength [lsearch -all -index 0 $lines include]]} {
        ::lacet::fail $library $name "no section with included model files"
    }
    return $lines
}

# List the model files that a section of the combined library includes
proc ::lacet::kit::model_files {{name tt}} {
    return [list [path models] {*}[lmap line [section $name] {
        if {[lindex $line 0] ne "include"} continue
        lindex $line 1
    }]]
}

# The lines of a section written into a deck in place of .lib, because
# ngspice takes about 10 s to read a section through .lib and 0.4 s to read
# the same parameters and files directly
proc ::lacet::kit::model_lines {{name tt}} {
    return [join [lmap line [section $name] {
        lassign $line kind value
        expr {$kind eq "include" ? ".include \"$value\"" : $value}
    }] \n]
}
