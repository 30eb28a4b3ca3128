package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-kit-[pid]]
set nokit [file join $scratch nokit]
set saved [expr {[info exists ::env(PDK_ROOT)] ? [list $::env(PDK_ROOT)] : {}}]

proc restore {} {
    if {[llength $::saved]} {
        set ::env(PDK_ROOT) [lindex $::saved 0]
    } else {
        unset -nocomplain ::env(PDK_ROOT)
    }
}

# Point PDK_ROOT at a new empty folder
proc empty_kit {} {
    file delete -force $::scratch
    file mkdir $::nokit
    set ::env(PDK_ROOT) $::nokit
}

proc drop_kit {} {
    file delete -force $::scratch
    restore
}

puts "PDK_ROOT"

test kit-1.1 {PDK_ROOT unset fails} -setup {
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    lacet::kit::path liberty
} -cleanup restore -returnCodes error -result "PDK_ROOT: environment: is not set"

test kit-1.2 {PDK_ROOT empty fails} -setup {
    set ::env(PDK_ROOT) ""
} -body {
    lacet::kit::model_files
} -cleanup restore -returnCodes error -result "PDK_ROOT: environment: is not set"

test kit-1.3 {PDK_ROOT at an empty folder fails naming the folder} -setup empty_kit -body {
    lacet::kit::path liberty
} -cleanup drop_kit -returnCodes error -result "$nokit: sky130A: holds no kit (no sky130A/libs.ref under PDK_ROOT)"

test kit-1.4 {model files under an empty folder fail naming the folder} -setup empty_kit -body {
    lacet::kit::model_files
} -cleanup drop_kit -returnCodes error -result "$nokit: sky130A: holds no kit (no sky130A/libs.ref under PDK_ROOT)"

test kit-1.5 {PDK_ROOT is restored after the tests that change it} -body {
    expr {[info exists ::env(PDK_ROOT)] ? [list $::env(PDK_ROOT)] : {}}
} -result $saved

puts "kit files"

test kit-2.1 {the Liberty file is the tt corner at 1.8 V and 25 C} -body {
    file tail [lacet::kit::path liberty]
} -result sky130_fd_sc_hd__tt_025C_1v80.lib

test kit-2.2 {the models file is the combined library} -body {
    lrange [file split [lacet::kit::path models]] end-2 end
} -result {libs.tech combined sky130.lib.spice}

test kit-2.3 {an unknown kind of kit file fails} -body {
    lacet::kit::path gds
} -returnCodes error -result "kit: gds: unknown kit file kind"

# The tt section of sky130.lib.spice includes these nine continuous/ files, in this order.
set continuousModels [list parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice \
    models_global.spice models_fet.spice models_bjt.spice models_diodes.spice models_resistors.spice \
    models_capacitors.spice]

test kit-2.4 {model files start with the library and list the continuous models of tt} -body {
    set files [lacet::kit::model_files]
    set directory [file dirname [lindex $files 0]]
    set continuous {}
    foreach file [lrange $files 1 end] {
        if {[lindex [file split $file] end-1] eq "continuous"} {
            lappend continuous [file tail $file]
        }
    }
    list [file tail [lindex $files 0]] [lsort -unique [lmap file $files {file readable $file}]] \
        [lsort -unique [lmap file [lrange $files 1 end] {string equal -length [string length $directory] $directory $file}]] \
        $continuous
} -result [list sky130.lib.spice 1 1 $continuousModels]

test kit-2.5 {model files of the tt section leave out the other corners} -body {
    lsearch -all -inline -regexp [lacet::kit::model_files] {[/_](ff|ss|sf|fs)\.spice$}
} -result {}

test kit-2.6 {a section that the library lacks fails} -body {
    lacet::kit::model_files nosection
} -returnCodes error -result "[lacet::kit::path models]: nosection: no section with included model files"

test kit-2.7 {the section lines written into decks are its parameters and its files} -body {
    set lines [split [lacet::kit::model_lines] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines {.include *}]] [llength [lsearch -all $lines {.param *}]] \
        [llength $lines] [string match {.include "/*/continuous/models_fet.spice"} [lsearch -inline $lines {*models_fet*}]]
} -result {{.param MC_MM_SWITCH=0} 13 5 18 1}

test kit-2.8 {a section line that decks cannot copy fails naming its line} -setup {
    set fake [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lacet-kit-[pid]]
    file mkdir [file join $fake sky130A libs.ref] [file join $fake sky130A libs.tech combined]
    set channel [open [file join $fake sky130A libs.tech combined sky130.lib.spice] w]
    puts $channel ".lib tt\n.param a=1\n+ b=2\n.include models.spice\n.endl tt"
    close $channel
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake
} -body {
    lacet::kit::model_lines
} -cleanup {
    set ::env(PDK_ROOT) $saved
    file delete -force $fake
} -returnCodes error -match glob -result {*sky130.lib.spice: line 3: section tt holds a line that decks cannot copy: + b=2}

# ngspice's .lib reads the first tt section only, where the copier would take both
test kit-2.10 {a second section of the same name fails naming the file and the section} -setup {
    set fake [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lacet-kit-[pid]]
    file mkdir [file join $fake sky130A libs.ref] [file join $fake sky130A libs.tech combined]
    set channel [open [file join $fake sky130A libs.tech combined sky130.lib.spice] w]
    puts $channel ".lib tt\n.include first.spice\n.endl tt\n\n.lib tt\n.include second.spice\n.endl tt"
    close $channel
    set savedRoot $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake
} -body {
    lacet::kit::model_lines
} -cleanup {
    set ::env(PDK_ROOT) $savedRoot
    file delete -force $fake
} -returnCodes error -match glob -result {*/sky130.lib.spice: line 5: section tt opens a second time (first at line 1)}

# The direct lines and .lib give the same operating point (ngspice, about 10 s)
test kit-2.9 {a deck with the section's lines and one with .lib agree} -body {
    set results {}
    foreach load [list [lacet::kit::model_lines] ".lib \"[lacet::kit::path models]\" tt"] {
        set text [join [list "* load form" $load ".temp 27" "xdut d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
            "vd d 0 1.8" "vg g 0 0.9" "vs s 0 0" "vb b 0 0" ".control" "set numdgt=15" "op" \
            "let lacet_id = i(vd)" "print lacet_id" ".endc" ".end"] \n]
        set directory [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lacet-kit-form-[pid]]
        file mkdir $directory
        set path [file join $directory form.sp]
        lacet::write_atomic $path $text
        set output [exec ngspice -b $path 2>@1]
        file delete -force $directory
        regexp -line {^lacet_id = (\S+)$} $output -> value
        lappend results $value
    }
    list [llength $results] [expr {[lindex $results 0] eq [lindex $results 1]}]
} -result {2 1}

cleanupTests
