package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $here cases path]

puts "OpenSTA arrivals against a hand calculation"

# Bilinear interpolation written out for the hand calculation, with the
# corner values q00 (x0,y0), q01 (x0,y1), q10 (x1,y0) and q11 (x1,y1)
proc hand {x y x0 x1 y0 y1 q00 q01 q10 q11} {
    set t [expr {($x - $x0) / ($x1 - $x0)}]
    set u [expr {($y - $y0) / ($y1 - $y0)}]
    return [expr {(1 - $t) * (1 - $u) * $q00 + (1 - $t) * $u * $q01
        + $t * (1 - $u) * $q10 + $t * $u * $q11}]
}

# At input slew 0.05 ns and load 0.03 pF both stages fall off the grid in
# both axes: stage one sees the 0.002 pF of case_buf A, stage two its slew.
test path-1.1 {OpenSTA arrivals equal the hand sum of the two stages} -setup {
    set directory [makeDirectory sta]
} -body {
    set timed [lacet::path::sta [file join $cases chain.lib] [file join $cases chain.v] 0.05 0.03 $directory]
    set rise1 [hand 0.05 0.002 0.01 0.1 0.001 0.01 0.10 0.20 0.15 0.27]
    set slew1 [hand 0.05 0.002 0.01 0.1 0.001 0.01 0.02 0.06 0.05 0.09]
    set rise [expr {$rise1 + [hand $slew1 0.03 0.01 0.1 0.01 0.1 0.08 0.12 0.11 0.16]}]
    set fall1 [hand 0.05 0.002 0.01 0.1 0.001 0.01 0.05 0.09 0.07 0.13]
    set slew1 [hand 0.05 0.002 0.01 0.1 0.001 0.01 0.01 0.03 0.03 0.05]
    set fall [expr {$fall1 + [hand $slew1 0.03 0.01 0.1 0.01 0.1 0.06 0.10 0.09 0.14]}]
    list [format %.5f $rise] [format %.5f $fall] \
        [expr {abs([dict get $timed rise] - $rise) < 1e-5}] \
        [expr {abs([dict get $timed fall] - $fall) < 1e-5}]
} -cleanup {
    removeDirectory sta
} -result {0.23316 0.13719 1 1}

test path-1.2 {a report with one arrival fails} -body {
    lacet::path::sta_arrivals "   0.352483   data arrival time\n" report.txt
} -returnCodes error -result {report.txt: data arrival time: expected one rise and one fall arrival in the report}

test path-1.3 {a garbled arrival fails} -body {
    set text [tcltest::viewFile [file join $cases garbled.txt]]
    lacet::path::sta_arrivals "$text\n   0.238422   data arrival time\n" garbled.txt
} -returnCodes error -result {garbled.txt: data arrival time: expected one rise and one fall arrival in the report}

test path-1.4 {rise and fall are read in report order} -body {
    lacet::path::sta_arrivals "   0.352483   data arrival time\n   0.238422   data arrival time\n" r
} -result {rise 0.352483 fall 0.238422}

test path-1.5 {a Liberty that OpenSTA cannot read fails} -setup {
    set directory [makeDirectory broken]
    makeFile "library (broken) \{\n" broken.lib $directory
} -body {
    lacet::path::sta [file join $directory broken.lib] [file join $cases chain.v] 0.05 0.03 $directory
} -cleanup {
    removeDirectory broken
} -returnCodes error -match glob -result {*chain.sta.tcl: sta: *}

puts "chain design"

set stages [list \
    [dict create cell case_nor3 input A output Y side {B 0 C 0} sense negative_unate \
        data [dict create ports {A B C VGND VNB VPB VPWR Y}]] \
    [dict create cell case_and2 input B output X side {A 1} sense positive_unate \
        data [dict create ports {A B VGND VNB VPB VPWR X}]]]

test path-2.1 {the Verilog chain ties side inputs to their sensitising levels} -body {
    lrange [split [lacet::path::verilog $stages] \n] 5 6
} -result {{  case_nor3 u0 (.A(in), .B(1'b0), .C(1'b0), .Y(n1));} {  case_and2 u1 (.B(n1), .A(1'b1), .X(out));}}

test path-2.2 {the SPICE chain uses the same nets and ties} -body {
    lacet::path::instances $stages
} -result "xu0 in tie_low tie_low vgnd vgnd vpwr vpwr n1 case_nor3\nxu1 tie_high n1 vgnd vgnd vpwr vpwr out case_and2"

test path-2.3 {a negative stage turns the output edge} -body {
    list [lacet::path::output_edge $stages rise] [lacet::path::output_edge $stages fall] \
        [lacet::path::output_edge [lrange $stages 1 1] rise]
} -result {fall rise rise}

test path-2.4 {a port neither driven nor tied fails} -body {
    lacet::path::instances [list [dict create cell case_odd input A output Y side {} \
        sense positive_unate data [dict create ports {A D VGND VPWR Y}]]]
} -returnCodes error -result {case_odd: D: port is neither driven nor tied in the chain}

cleanupTests
