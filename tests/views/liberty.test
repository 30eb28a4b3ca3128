package require tcltest 2
namespace import ::tcltest::*
package require lacet

# Keep the test's copies apart from the flow's build folder
set ::env(LACET_BUILD) [makeDirectory lacet-liberty-build]
set data [lacet::char::prepare nor3_1]
set header [lacet::char::conditions]

# Made-up tables on a 3 by 2 grid: each entry differs, and the two edges
# and three pins start at different values
proc made_up {base} {
    set rows {}
    foreach k {0 1 2} {
        lappend rows [list [expr {$base + 0.1 * $k}] [expr {$base + 0.1 * $k + 0.01}]]
    }
    return $rows
}

proc library {} {
    set chains {}
    set base 0.0
    foreach chain [lacet::char::chains $::data] {
        set base [expr {$base + 1.0}]
        dict set chain index_1 {0.01 0.1 1.0}
        dict set chain index_2 {0.001 0.01}
        dict set chain delay [made_up $base]
        dict set chain slew [made_up [expr {$base + 0.5}]]
        lappend chains $chain
    }
    set capacitance [dict create A {rise 0.0021 fall 0.0019} B {rise 0.0022 fall 0.0020} \
        C {rise 0.0023 fall 0.0021}]
    set cell [dict create data $::data chains $chains capacitance $capacitance area 5.0048]
    return [dict create header $::header cells [dict create sky130_fd_sc_hd__nor3_1 $cell]]
}

proc written {{skip {}}} {
    set path [file join $::env(LACET_BUILD) case.lib]
    lacet::liberty::write $path case_lib [library] $skip
    return $path
}

# Text of the table group KIND in the timing group of PIN
proc group_text {text pin kind} {
    set start [string first "related_pin : \"$pin\";" $text]
    set at [string first "$kind (" $text $start]
    return [string range $text $at [string first "\}" $text $at]]
}

test liberty-1.1 {a falling output chain is written as cell_fall, a rising one as cell_rise} -body {
    set text [tcltest::viewFile [written]]
    set chains [lacet::char::chains $data]
    set result {}
    foreach chain [lrange $chains 0 1] {
        set kind cell_[lacet::edge_word [dict get $chain output]]
        lappend result [dict get $chain related_pin] [dict get $chain output] \
            [lindex [regexp -inline {values\("([0-9.]+)} [group_text $text A $kind]] 1]
    }
    set result
} -result {A fall 1.0000000 A rise 2.0000000}

test liberty-1.2 {one values row per index_1 entry, one column per index_2 entry} -body {
    set table [group_text [tcltest::viewFile [written]] B rise_transition]
    set rows [regexp -all -inline {"[^"]*"} [string range $table [string first values $table] end]]
    list [llength $rows] [lmap row $rows {llength [split $row ,]}]
} -result {3 {2 2 2}}

test liberty-1.3 {pin capacitances are written with their rise and fall parts} -body {
    set text [tcltest::viewFile [written]]
    set at [string first "pin (\"C\")" $text]
    regexp -inline {capacitance : [0-9.]+;\s+rise_capacitance : [0-9.]+;\s+fall_capacitance : [0-9.]+;} \
        [string range $text $at end]
} -result [list "capacitance : 0.0022000;\n            rise_capacitance : 0.0023000;\n            fall_capacitance : 0.0021000;"]

test liberty-1.4 {OpenSTA reads the written library with no warning} -body {
    set script [file join $::env(LACET_BUILD) read.tcl]
    set f [open $script w]
    puts $f "read_liberty [written]"
    puts $f {puts "cells [llength [get_lib_cells case_lib/*]]"}
    puts $f exit
    close $f
    set output [exec sta -no_init -no_splash $script 2>@1]
    list [regexp -nocase {warning|error} $output] [string trim $output]
} -result {0 {cells 1}}

test liberty-1.5 {Yosys reads the written library} -body {
    set output [exec yosys -q -p "read_liberty -lib [written]; stat" 2>@1]
    regexp -nocase {warning|error} $output
} -result 0

test liberty-1.6 {a cell named in skip is left out} -body {
    regexp {cell \(} [tcltest::viewFile [written sky130_fd_sc_hd__nor3_1]]
} -result 0

test liberty-1.7 {a chain with no delay table fails} -body {
    set library [library]
    set cell [dict get $library cells sky130_fd_sc_hd__nor3_1]
    dict set cell chains [lreplace [dict get $cell chains] 0 0 \
        [dict remove [lindex [dict get $cell chains] 0] delay]]
    dict set library cells sky130_fd_sc_hd__nor3_1 $cell
    lacet::liberty::write [file join $::env(LACET_BUILD) bad.lib] case_lib $library
} -returnCodes error -match glob -result {*delay*}

test liberty-1.8 {a failed write leaves no file} -body {
    file exists [file join $::env(LACET_BUILD) bad.lib]
} -result 0

puts "pin limits"

proc chain {pin related index1 index2} {
    dict create pin $pin related_pin $related index_1 $index1 index_2 $index2
}

# The least last index over the tables of a pin, whichever table comes first
test liberty-2.1 {the pin limits are the least last index of the tables of each pin, in either order} -body {
    set wide [chain Y A {0.01 0.1 1.5} {0.001 0.2}]
    set narrow [chain Y A {0.01 0.1 1.2} {0.001 0.15}]
    set other [chain Y B {0.01 0.9} {0.001 0.3}]
    list [lacet::liberty::limits [list $wide $narrow $other]] [lacet::liberty::limits [list $other $narrow $wide]]
} -result {{inputs {A 1.2 B 0.9} outputs {Y 0.15}} {inputs {B 0.9 A 1.2} outputs {Y 0.15}}}

test liberty-2.2 {a table without a last index value fails} -body {
    lacet::liberty::limits [list [chain Y A {} {0.001 0.2}]]
} -returnCodes error -match glob -result {liberty: A index_1: no last index value*}

# The case library's grid ends at 1.0 ns and 0.01 pF
test liberty-2.3 {each input carries max_transition and each output max_capacitance} -body {
    set text [tcltest::viewFile [written]]
    list [regexp -all {max_transition : 1\.0000000;} $text] [regexp -all {max_capacitance : 0\.0100000;} $text]
} -result {3 1}

# OpenSTA's limit checks on one instance of the cell at a slew and a load,
# its side inputs tied low (with them floating OpenSTA let 0.0101 pF pass a
# limit of 0.01 pF on the case library, and flagged 0.02 pF)
proc limit_report {liberty cell input output slew load {ties {}}} {
    set directory [file join $::env(LACET_BUILD) limits]
    file mkdir $directory
    set verilog [file join $directory top.v]
    set f [open $verilog w]
    set pins [list ".$input\(in)" {*}[lmap pin $ties {format ".%s(1'b0)" $pin}] ".$output\(out)"]
    puts $f "module top (in, out);\n  input in;\n  output out;\n  $cell u0 ([join $pins {, }]);\nendmodule"
    close $f
    set script [file join $directory limits.tcl]
    set f [open $script w]
    puts $f "read_liberty $liberty\nread_verilog $verilog\nlink_design top"
    puts $f "set_load $load \[get_ports out\]\nset_input_transition $slew \[get_ports in\]"
    puts $f "report_check_types -max_capacitance -max_slew -violators\nexit"
    close $f
    set report [exec sta -no_init -no_splash $script 2>@1]
    if {[regexp -nocase {warning|error} $report]} {
        error "OpenSTA: $report"
    }
    return [list [regexp -line "^u0/$input\\s.*VIOLATED" $report] \
        [regexp "max capacitance\n(.*\n)*u0/$output\\s\[^\n\]*VIOLATED" $report]]
}

# A step is a thousandth of the library's unit, 1 ps and 1 fF: OpenSTA's
# violator list left out a load 0.7 fF past the case library's 10 fF limit
# (while its full report marked it violated) and listed one 1 fF past it
test liberty-2.4 {OpenSTA flags a slew one step past max_transition and a load one step past max_capacitance, and neither at them} -body {
    set liberty [written]
    list [limit_report $liberty sky130_fd_sc_hd__nor3_1 A Y 1.0 0.01 {B C}] \
        [limit_report $liberty sky130_fd_sc_hd__nor3_1 A Y 1.001 0.001 {B C}] \
        [limit_report $liberty sky130_fd_sc_hd__nor3_1 A Y 0.01 0.011 {B C}]
} -result {{0 0} {1 0} {0 1}}

# The shipped library gives inv_1 a max_capacitance of 0.181284 pF, as the
# built one does, so 0.5 pF violates both
test liberty-2.5 {OpenSTA flags a 0.5 pF load on inv_1 of the built kit library} -body {
    set liberty [file join [lacet::root] build lib kit tt.lib]
    if {![file exists $liberty]} {
        error "$liberty is missing, run make kit"
    }
    limit_report $liberty sky130_fd_sc_hd__inv_1 A Y 0.1 0.5
} -result {0 1}

removeDirectory lacet-liberty-build
cleanupTests
