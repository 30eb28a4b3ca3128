package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-mapping-[pid]]
set savedBuild [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
set savedPath $::env(PATH)
set ::env(LACET_BUILD) [file join $scratch build]
file mkdir $scratch

set kit [file join [lacet::root] build lib kit tt.lib]
if {![file exists $kit]} {
    error "$kit is missing, run make kit"
}
set kitText [lacet::read_text $kit]

# Write a copy of the kit library under the scratch build as lib/NAME/tt.lib
proc library {name text} {
    set path [file join $::env(LACET_BUILD) lib $name tt.lib]
    lacet::write_atomic $path $text
    return $path
}

# Kit library text without the named cell groups. The span of the last
# cell runs to the end of the file, so the library's closing brace is kept.
set cells [lacet::libread::cells $kit]
proc without {args} {
    set spans [lmap cell $args {dict get $::cells $cell}]
    set text $::kitText
    foreach span [lsort -integer -decreasing -index 0 $spans] {
        lassign $span first last
        if {$last == [string length $text] - 1} {
            set last [expr {[string last "\}" $text] - 1}]
        }
        set text [string replace $text $first $last]
    }
    return $text
}

proc folder {name} {
    return [file join $::scratch $name]
}

# Map small.v onto the kit library and plant a change in the mapped netlist
proc planted {name args} {
    set mapped [lacet::mapping::map $::kit [folder $name]]
    set netlist [dict get $mapped netlist]
    set text [lacet::read_text $netlist]
    foreach {pattern replacement} $args {
        if {![regsub $pattern $text $replacement text]} {
            error "the pattern $pattern is not in $netlist"
        }
    }
    lacet::write_atomic $netlist $text
    return $mapped
}

proc design {name text} {
    return [makeFile $text $name.v $::scratch]
}

puts "mapping onto the kit library"

test mapping-1.1 {the kit library maps small.v, holds every cell and is proved equal} -body {
    library kit $kitText
    lacet::mapping::figures kit
} -match regexp -output {^views_yosys_missing_cells = 0
views_yosys_foreign_cells = 0
views_yosys_cells_mapped = [1-9][0-9]*
views_yosys_equivalent = 1
$}

test mapping-1.2 {the mapped kit netlist puts the three-state output on ebufn_2 and runs all 32 vectors} -body {
    set result [lacet::mapping::check $kit [folder kit]]
    list [dict get $result missing] [dict size [dict get $result foreign]] \
        [dict get $result cells sky130_fd_sc_hd__ebufn_2] [dict get $result vectors] [dict get $result mismatches]
} -result {{} 0 1 32 {}}

test mapping-1.3 {ebufn_2's TE_B disables, so the buffer's enable reaches it through an inverter} -body {
    set text [lacet::mapping::three_state_map $kit]
    list [regexp {\\\$_NOT_ invert \(\.A\(E\), \.Y\(off\)\);} $text] \
        [regexp {sky130_fd_sc_hd__ebufn_2 _TECHMAP_REPLACE_ \(\.A\(A\), \.TE_B\(off\), \.Z\(Y\)\);} $text]
} -result {1 1}

test mapping-1.4 {a control pin that enables when high is driven by the enable itself} -body {
    set path [library enable_high [string map {{three_state : "(TE_B)";} {three_state : "(!TE_B)";}} $kitText]]
    set text [lacet::mapping::three_state_map $path]
    list [regexp {\$_NOT_} $text] [regexp {\.TE_B\(E\)} $text]
} -result {0 1}

puts "a library that lacks a cell of the mapping"

test mapping-2.1 {a library without inv_1 prints a failing figure that names inv_1} -body {
    library no_inverter [without sky130_fd_sc_hd__inv_1]
    lacet::mapping::figures no_inverter
} -output {yosys mapping onto no_inverter not run: the library lacks sky130_fd_sc_hd__inv_1
views_yosys_missing_cells = 1
views_yosys_equivalent = 0
}

test mapping-2.2 {Yosys itself cannot map small.v without inv_1} -body {
    lacet::mapping::map [library no_inverter [without sky130_fd_sc_hd__inv_1]] [folder no_inverter]
} -returnCodes error -match glob -result {*map.ys: yosys: yosys exited with code 1: ERROR: ABC*}

test mapping-2.3 {Yosys cannot map small.v without nand2_1 or without buf_8 either} -body {
    lmap cell {nand2_1 buf_8} {
        catch {lacet::mapping::map [library no_$cell [without sky130_fd_sc_hd__$cell]] [folder no_$cell]} message
        string match {*ERROR: ABC failed with status*} $message
    }
} -result {1 1}

test mapping-2.4 {each missing cell of the mapping is named, in the order of the list} -body {
    list [lacet::mapping::missing [library no_nand2_1 [without sky130_fd_sc_hd__nand2_1]]] \
        [lacet::mapping::missing [library no_ebufn_2 [without sky130_fd_sc_hd__ebufn_2]]] \
        [lacet::mapping::missing [library no_base [without sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__inv_1]]]
} -result {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__ebufn_2 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_8}}

test mapping-2.5 {a library without a cell that the mapping does not need still maps} -body {
    library no_mux2i_1 [without sky130_fd_sc_hd__mux2i_1]
    lacet::mapping::figures no_mux2i_1
} -match glob -output {*views_yosys_foreign_cells = 0*views_yosys_equivalent = 1*}

puts "garbled and missing inputs"

test mapping-3.1 {a library cut off halfway fails} -body {
    library cut [string range $kitText 0 [expr {[string length $kitText] / 2}]]
    lacet::mapping::figures cut
} -returnCodes error -match glob -result {yosys mapping onto cut: *cut/tt.lib: sky130_fd_sc_hd__*: * is not closed}

test mapping-3.2 {a garbled function fails before ABC reads it} -body {
    set path [library garbled [string map {{function : "(!A) | (!B)";} {function : "(!A) | (!B";}} $kitText]]
    lacet::mapping::check $path [folder garbled]
} -returnCodes error -match glob -result {*read.ys: yosys: *ERROR: Parser error in function expr*}

test mapping-3.3 {a cell group opened by a colon fails} -body {
    set opened "cell (\"sky130_fd_sc_hd__nand2_1\") \{"
    set path [library colon [string map [list $opened "cell (\"sky130_fd_sc_hd__nand2_1\") :"] $kitText]]
    lacet::mapping::check $path [folder colon]
} -returnCodes error -match glob -result {*colon*tt.lib: sky130_fd_sc_hd__nand2_1: unexpected ':' on line *}

test mapping-3.4 {a missing library fails} -body {
    lacet::mapping::figures absent
} -returnCodes error -match glob -result {yosys mapping onto absent: *absent/tt.lib: file: cannot be read}

test mapping-3.5 {a missing design fails} -body {
    lacet::mapping::map $kit [folder absent] [file join $scratch absent.v]
} -returnCodes error -match glob -result {*absent.v: file: cannot be read}

test mapping-3.6 {Yosys missing from PATH fails} -body {
    set ::env(PATH) [makeDirectory empty $scratch]
    lacet::mapping::check $kit [folder no_yosys]
} -cleanup {
    set ::env(PATH) $savedPath
} -returnCodes error -match glob -result {*read.ys: yosys: yosys cannot be run: *}

test mapping-3.7 {Icarus missing from PATH fails} -setup {
    set tools [makeDirectory tools $scratch]
    foreach name {yosys yosys-abc} {
        file link -symbolic [file join $tools $name] [auto_execok $name]
    }
} -body {
    set ::env(PATH) $tools
    lacet::mapping::check $kit [folder no_icarus]
} -cleanup {
    set ::env(PATH) $savedPath
} -returnCodes error -match glob -result {*testbench.v: iverilog: iverilog cannot be run: *}

test mapping-3.8 {a cell count file that is not JSON fails} -body {
    lacet::mapping::cell_counts [makeFile "\{\"modules\": " census.json $scratch] small_logic_mapped
} -returnCodes error -match glob -result {*census.json: json: cannot be read: *}

test mapping-3.9 {an unexpected Yosys warning fails} -body {
    set path [design warned "module small_logic (input a, output y);\n    assign y = ~a;\n    assign stray = a;\nendmodule"]
    lacet::mapping::map $kit [folder warned] $path
} -returnCodes error -match glob -result {*map.ys: yosys: unexpected warning: *stray*}

test mapping-3.10 {a design with a flip-flop fails, because the proof over every vector needs no state} -body {
    set path [design clocked "module small_logic (input clock, input a, output reg y);\n    always @(posedge clock) y <= a;\nendmodule"]
    lacet::mapping::map $kit [folder clocked] $path
} -returnCodes error -match glob -result {*clocked.v: $_DFF_P_: synth left a cell that is not a logic gate*}

test mapping-3.11 {16 input bits are proved over every vector, 17 fail} -body {
    set result {}
    foreach bits {16 17} {
        set path [design wide$bits "module small_logic (input \[[expr {$bits - 1}]:0\] word, output parity);\n    assign parity = ^word;\nendmodule"]
        set mapped [lacet::mapping::map $kit [folder wide$bits] $path]
        catch {dict get [lacet::mapping::prove $kit $mapped [folder wide$bits]] vectors} outcome
        lappend result $outcome
    }
    set result
} -match glob -result {65536 {*wide17.v: inputs: 17 input bits, the proof runs 1 to 16}}

puts "testbench output"

test mapping-4.1 {a testbench output with an unparsed line fails} -body {
    lacet::mapping::read_simulation run.vvp "vectors 32 mismatches 0\nVCD info: dumping" 32
} -returnCodes error -result {run.vvp: vvp: unparsed line: VCD info: dumping}

test mapping-4.2 {a testbench output without its closing count fails} -body {
    lacet::mapping::read_simulation run.vvp "mismatch bus at 00001: rtl z mapped 0\n" 32
} -returnCodes error -result {run.vvp: vvp: no closing count, the testbench did not finish}

test mapping-4.3 {a run one vector short is undecided and fails} -body {
    lacet::mapping::read_simulation run.vvp "vectors 31 mismatches 0" 32
} -returnCodes error -match glob -result {run.vvp: vvp: ran 31 vectors with 0 mismatches and 0 mismatch lines, 32 vectors expected}

test mapping-4.4 {a closing count that disagrees with the mismatch lines fails} -body {
    lacet::mapping::read_simulation run.vvp "mismatch bus at 00001: rtl z mapped 0\nvectors 32 mismatches 0" 32
} -returnCodes error -match glob -result {*ran 32 vectors with 0 mismatches and 1 mismatch lines*}

test mapping-4.5 {mismatches and the count are read} -body {
    lacet::mapping::read_simulation run.vvp "mismatch bus at 00001: rtl z mapped 0\nvectors 32 mismatches 1\n" 32
} -result {vectors 32 mismatches {{mismatch bus at 00001: rtl z mapped 0}}}

puts "planted faults in the mapped netlist and the design"

test mapping-5.1 {nand2_1 in place of xnor2_1 fails the proof on differ} -body {
    set mapped [planted xnor {sky130_fd_sc_hd__xnor2_1 } {sky130_fd_sc_hd__nand2_1 }]
    set result [lacet::mapping::judge $kit $mapped [folder xnor]]
    list [dict size [dict get $result foreign]] [expr {[llength [dict get $result mismatches]] > 0}] \
        [lsort -unique [lmap line [dict get $result mismatches] {lindex $line 1}]]
} -result {0 1 {bus differ}}

test mapping-5.2 {ebufn_2 driven with the enable's polarity flipped fails on Z} -body {
    set mapped [planted polarity {\.TE_B\([^)]*\)} {.TE_B(enable)}]
    set result [lacet::mapping::judge $kit $mapped [folder polarity]]
    set mismatches [dict get $result mismatches]
    list [llength $mismatches] [lsort -unique [lmap line $mismatches {lindex $line 1}]] \
        [llength [lsearch -all -regexp $mismatches {at 1[01]{4}: rtl [01] mapped z$}]] \
        [llength [lsearch -all -regexp $mismatches {at 0[01]{4}: rtl z mapped [01]$}]]
} -result {32 bus 16 16}

test mapping-5.3 {a cell from outside the library is counted and the proof is not run} -body {
    set mapped [planted foreign {sky130_fd_sc_hd__inv_1 } {sky130_fd_sc_hd__clkinv_1 }]
    set result [lacet::mapping::judge $kit $mapped [folder foreign]]
    list [dict get $result foreign] [dict exists $result vectors]
} -result {{sky130_fd_sc_hd__clkinv_1 1} 0}

test mapping-5.4 {a cell from outside the library prints failing figures} -body {
    lacet::mapping::print lib [dict create missing {} cells {sky130_fd_sc_hd__inv_1 4 sky130_fd_sc_hd__clkinv_1 1} \
        foreign {sky130_fd_sc_hd__clkinv_1 1}]
} -output {yosys mapping onto lib: 1 sky130_fd_sc_hd__clkinv_1, which the library does not hold
yosys mapping onto lib: equivalence not run, the netlist holds cells from outside the library
views_yosys_missing_cells = 0
views_yosys_foreign_cells = 1
views_yosys_cells_mapped = 5
views_yosys_equivalent = 0
}

test mapping-5.5 {a mismatch prints a failing figure and the first mismatch} -body {
    lacet::mapping::print lib [dict create missing {} cells {sky130_fd_sc_hd__inv_1 4} foreign {} vectors 32 \
        mismatches {{mismatch bus at 00001: rtl z mapped 0}}]
} -output {yosys mapping onto lib: 1 mismatches over 32 vectors, the first mismatch bus at 00001: rtl z mapped 0
views_yosys_missing_cells = 0
views_yosys_foreign_cells = 0
views_yosys_cells_mapped = 4
views_yosys_equivalent = 0
}

test mapping-5.6 {the kit netlist against a design whose OR became an AND fails on either} -body {
    set mapped [lacet::mapping::map $kit [folder wrong_design]]
    set text [string map {{assign either = a | b;} {assign either = a & b;}} [lacet::read_text [lacet::mapping::design]]]
    dict set mapped design [design wrong "$text"]
    set result [lacet::mapping::judge $kit $mapped [folder wrong_design]]
    list [llength [dict get $result mismatches]] [lsort -unique [lmap line [dict get $result mismatches] {lindex $line 1}]]
} -result {16 either}

test mapping-5.7 {an X on both sides is a mismatch, though !== alone would pass it} -body {
    set mapped [planted unknown {\.Y\(both\)} {.Y(spare)} {endmodule} "  wire spare;\n  assign both = 1'bx;\nendmodule"]
    set text [string map {{assign both = a & b;} {assign both = 1'bx;}} [lacet::read_text [lacet::mapping::design]]]
    dict set mapped design [design unknown $text]
    set result [lacet::mapping::judge $kit $mapped [folder unknown]]
    list [llength [dict get $result mismatches]] [lindex [dict get $result mismatches] 0]
} -result {32 {mismatch both at 00000: rtl x mapped x}}

test mapping-5.8 {an inverter wired onto its own output fails before any simulation} -body {
    set mapped [planted loop {\.A\([^)]*\)(,\s*\.Y\(chosen\))} {.A(chosen)\1}]
    lacet::mapping::judge $kit $mapped [folder loop]
} -returnCodes error -match glob -result {*flatten.ys: yosys: *check -assert* after Warning: found logic loop*}

if {[llength $savedBuild]} {
    set ::env(LACET_BUILD) [lindex $savedBuild 0]
} else {
    unset ::env(LACET_BUILD)
}
file delete -force $scratch
cleanupTests
