package require tcltest 2
namespace import ::tcltest::*
package require lacet

set cases [file join [file dirname [file dirname [file normalize [info script]]]] cases verilog]
set library [file join $cases views.lib]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-verilog-[pid]]
set savedBuild [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
set ::env(LACET_BUILD) [file join $scratch build]
file mkdir $scratch
testConstraint sta [expr {[auto_execok sta] ne ""}]
testConstraint icarus [expr {[auto_execok iverilog] ne ""}]

# Write a changed copy of the test library and give its path
proc variant {name map} {
    return [lacet::write_atomic [file join $::scratch $name.lib] [string map $map [lacet::read_text $::library]]]
}

proc specify_lines {text} {
    return [lmap line [split $text \n] {expr {[string match "    (*" $line] ? [string trim $line] : [continue]}}]
}

proc iopath_lines {text} {
    return [lmap line [split $text \n] {expr {[string match "*(IOPATH *" $line] ? [string trim $line] : [continue]}}]
}

# Bilinear interpolation written out for the hand calculation, with the
# corner values q00 (x0,y0), q01 (x0,y1), q10 (x1,y0) and q11 (x1,y1)
proc hand {x y x0 x1 y0 y1 q00 q01 q10 q11} {
    set t [expr {($x - $x0) / ($x1 - $x0)}]
    set u [expr {($y - $y0) / ($y1 - $y0)}]
    return [expr {(1 - $t) * (1 - $u) * $q00 + (1 - $t) * $u * $q01
        + $t * (1 - $u) * $q10 + $t * $u * $q11}]
}

set timing [lacet::verilog::timing $library]
set inv [lacet::verilog::cell $library case_inv]

puts "reference point"

# case_inv's reference point is slew 0.05 ns (third of its cell_rise index) and
# 4 x 0.004 pF. On the cell_fall grid (0.01 0.02 0.04 0.08) x (0.001 0.005 0.01
# 0.02) that is off the grid in both axes and in the last interval of each,
# between the corners 0.060, 0.100, 0.075 and 0.130.
test verilog-1.1 {cell_fall at an off-grid reference point in the last interval equals the hand calculation} -body {
    set fall [hand 0.05 0.016 0.04 0.08 0.01 0.02 0.060 0.100 0.075 0.130]
    set group [lindex [lacet::verilog::groups $library $inv] 0]
    list [format %.9f $fall] [expr {abs([dict get $group cell_fall] - $fall) < 1e-12}] \
        [dict get $group slew] [dict get $group load]
} -result {0.090000000 1 0.05 0.016}

test verilog-1.2 {cell_rise is read on its own grid at the same slew} -body {
    set rise [hand 0.05 0.016 0.05 0.1 0.01 0.02 0.080 0.130 0.105 0.160]
    list [format %.9f $rise] [expr {abs([dict get [lindex [lacet::verilog::groups $library $inv] 0] cell_rise] - $rise) < 1e-12}]
} -result {0.110000000 1}

test verilog-1.3 {the specify block and the SDF carry the hand values to 1 fs} -body {
    list [specify_lines [lacet::verilog::module_text $library $inv $timing]] \
        [iopath_lines [lacet::verilog::sdf_text $library $inv $timing]]
} -result {{{(A => Y) = (0.110000, 0.090000);}} {{(IOPATH A Y (0.110000) (0.090000))}}}

test verilog-1.4 {a cell_rise with two slews has no reference point} -body {
    set cell $inv
    set group [lindex [dict get $cell outputs Y groups] 0]
    dict set group cell_rise index_1 {0.01 0.1}
    dict set group cell_rise values {{0.020 0.030 0.045 0.070} {0.060 0.078 0.105 0.160}}
    lacet::verilog::groups $library [dict set cell outputs Y groups [list $group]]
} -returnCodes error -match glob -result {*views.lib: case_inv Y from A: cell_rise has fewer than three slews, so the arc has no reference point}

test verilog-1.5 {a negative delay at the reference point fails} -body {
    set path [variant negative {{"0.028, 0.041, 0.060, 0.100"} {"0.028, 0.041, -0.960, -0.900"}}]
    lacet::verilog::groups $path [lacet::verilog::cell $path case_inv]
} -returnCodes error -match glob -result {*negative.lib: case_inv Y from A: cell_fall is -* at the reference point, which no simulator can take}

test verilog-1.6 {a timing group without cell_fall fails} -body {
    set path [variant nofall {{cell_fall ("del_4_4")} {cell_fell ("del_4_4")}}]
    lacet::verilog::cell $path case_inv
} -returnCodes error -match glob -result {*nofall.lib: case_inv pin Y timing on line * from A (combinational): has no cell_fall table}

test verilog-1.7 {a values row short of the index fails} -body {
    set path [variant ragged {{"0.040, 0.055, 0.080, 0.130"} {"0.040, 0.055, 0.080"}}]
    lacet::verilog::cell $path case_inv
} -returnCodes error -match glob -result {*ragged.lib: case_inv pin Y timing on line * from A (combinational) cell_rise: values row 2 has 3 entries for 4 loads}

puts "paths"

test verilog-2.1 {a non-unate input gets one path per edge, the output edge picking the group} -body {
    specify_lines [lacet::verilog::module_text $library [lacet::verilog::cell $library case_xnor] $timing]
} -result {{(posedge A => (Y : A)) = (0.310000, 0.110000);} {(negedge A => (Y : A)) = (0.210000, 0.410000);} {(posedge B => (Y : B)) = (0.320000, 0.120000);} {(negedge B => (Y : B)) = (0.220000, 0.420000);}}

test verilog-2.2 {the SDF gives the same edges} -body {
    lrange [iopath_lines [lacet::verilog::sdf_text $library [lacet::verilog::cell $library case_xnor] $timing]] 0 1
} -result {{(IOPATH (posedge A) Y (0.310000) (0.110000))} {(IOPATH (negedge A) Y (0.210000) (0.410000))}}

test verilog-2.3 {the enable pin gets the six values 01 10 0z z1 1z z0, 0z and 1z from the disable group} -body {
    set cell [lacet::verilog::cell $library case_ebufn]
    set text [lacet::verilog::module_text $library $cell $timing]
    list [regexp -inline -line {^  bufif0 .*$} $text] [specify_lines $text] \
        [lindex [iopath_lines [lacet::verilog::sdf_text $library $cell $timing]] 1]
} -result {{{  bufif0 (Z, A, TE_B);}} {{(A => Z) = (0.150000, 0.160000);} {(TE_B => Z) = (0.170000, 0.180000, 0.050000, 0.170000, 0.060000, 0.180000);}} {(IOPATH TE_B Z (0.170000) (0.180000) (0.050000) (0.170000) (0.060000) (0.180000))}}

test verilog-2.4 {an enable without its disable group fails} -body {
    set cell [lacet::verilog::cell $library case_ebufn]
    dict set cell outputs Z groups [lrange [dict get $cell outputs Z groups] 0 1]
    lacet::verilog::paths $library $cell
} -returnCodes error -match glob -result {*views.lib: case_ebufn Z from TE_B: needs one three_state_enable and one three_state_disable group, not three_state_enable}

test verilog-2.5 {two groups of one sense on one pin fail} -body {
    set path [variant twice {positive_unate negative_unate}]
    lacet::verilog::paths $path [lacet::verilog::cell $path case_xnor]
} -returnCodes error -match glob -result {*twice.lib: case_xnor Y from A: has two negative_unate groups}

puts "functions"

proc translate {text {inputs {A B C}}} {
    return [lacet::verilog::expression [lacet::verilog::parse case.lib function $text $inputs]]
}

test verilog-3.1 {inversion binds first, then exclusive or, then and, then or} -body {
    list [translate {A^B&C}] [translate {!A|B&C}] [translate {A&B^C}] [translate {!(A|B)^C}]
} -result {{(A ^ B) & C} {~A | (B & C)} {A & (B ^ C)} {~(A | B) ^ C}}

test verilog-3.2 {the translated function agrees with the Liberty reading on every vector} -body {
    set tree [lacet::verilog::parse case.lib function {(!A0&!S) | (!A1&S)} {A0 A1 S}]
    lmap vector {{0 0 0} {0 1 0} {1 0 0} {1 1 0} {0 0 1} {0 1 1} {1 0 1} {1 1 1}} {
        lacet::verilog::evaluate $tree [dict create A0 [lindex $vector 0] A1 [lindex $vector 1] S [lindex $vector 2]]
    }
} -result {1 1 0 0 1 0 1 0}

test verilog-3.3 {an operator outside ! & | ^ fails} -body {
    translate {A+B}
} -returnCodes error -result {case.lib: function: unknown operator '+' in "A+B"}

test verilog-3.4 {a name that is no input fails} -body {
    translate {A&D}
} -returnCodes error -result {case.lib: function: 'D' in "A&D" is no input of the cell}

test verilog-3.5 {unbalanced parentheses fail} -body {
    translate {(A&B}
} -returnCodes error -result {case.lib: function: unbalanced parentheses in "(A&B"}

test verilog-3.6 {a function that ends early fails} -body {
    translate {A&}
} -returnCodes error -result {case.lib: function: "A&" ends early}

test verilog-3.7 {two names without an operator fail} -body {
    translate {A B}
} -returnCodes error -result {case.lib: function: unexpected 'B' in "A B"}

puts "timescale"

test verilog-4.1 {the delays carry as many decimals as the unit holds precision steps} -body {
    list [dict get $timing unit] [dict get $timing precision] [dict get $timing digits] \
        [lacet::verilog::exponent case.lib time_unit 10ps] [lacet::verilog::exponent case.lib time_unit 100fs]
} -result {1ns 1fs 6 -11 -13}

test verilog-4.2 {a time unit that is not 1, 10 or 100 of a unit fails} -body {
    lacet::verilog::exponent case.lib time_unit 5ns
} -returnCodes error -result {case.lib: time_unit: not a time of 1, 10 or 100 s to fs: '5ns'}

puts "build"

test verilog-5.1 {a missing Liberty fails} -body {
    lacet::verilog::build absent
} -returnCodes error -match glob -result {*absent/tt.lib: file: cannot be read}

test verilog-5.2 {a path in place of a library name fails} -body {
    lacet::verilog::build ../kit
} -returnCodes error -result {library: ../kit: not a library name}

test verilog-5.3 {the build writes every cell, the chain and the chain SDF from OpenSTA} -constraints sta -setup {
    lacet::write_atomic [file join $::env(LACET_BUILD) lib views tt.lib] [lacet::read_text $library]
} -body {
    lacet::verilog::build views
    list [lsort [glob -tails -directory [file join $::env(LACET_BUILD) verilog views] *]] \
        [lsort [glob -tails -directory [file join $::env(LACET_BUILD) sdf views] *]] \
        [regexp -all {\(INSTANCE u[0-9]\)} [lacet::read_text [file join $::env(LACET_BUILD) sdf views chain.sdf]]] \
        [glob -nocomplain -directory [file join $::env(LACET_BUILD) staging] *]
} -result {{case_ebufn.v case_inv.v case_xnor.v chain.v} {case_ebufn.sdf case_inv.sdf case_xnor.sdf chain.sdf} 3 {}}

test verilog-5.4 {the modules compile with the power pins} -constraints {sta icarus} -body {
    set folder [file join $::env(LACET_BUILD) verilog views]
    exec iverilog -DUSE_POWER_PINS -gspecify -o [file join $scratch power.vvp] \
        {*}[glob -directory $folder case_*.v] 2>@1
} -result {}

test verilog-5.5 {a cell that OpenSTA warns about leaves the last views in place} -constraints sta -setup {
    lacet::write_atomic [file join $::env(LACET_BUILD) lib views tt.lib] \
        [string map {{fall_transition ("del_4_4")} {fall_transitio ("del_4_4")}} [lacet::read_text $library]]
} -body {
    list [catch {lacet::verilog::build views} message] [string match {*views/tt.lib: chain SDF: OpenSTA did not write it cleanly: unclassified line 'Warning*} $message] \
        [file exists [file join $::env(LACET_BUILD) sdf views chain.sdf]]
} -cleanup {
    lacet::write_atomic [file join $::env(LACET_BUILD) lib views tt.lib] [lacet::read_text $library]
} -result {1 1 1}

file delete -force $scratch
if {[llength $savedBuild]} {
    set ::env(LACET_BUILD) [lindex $savedBuild 0]
} else {
    unset ::env(LACET_BUILD)
}
cleanupTests
