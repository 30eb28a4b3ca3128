package require tcltest 2
namespace import ::tcltest::*
package require lacet

set cases [file join [file dirname [file dirname [file normalize [info script]]]] cases libread]
testConstraint kit [expr {![catch {lacet::kit::path liberty}] && ![catch {lacet::kit::path lef}]}]
if {[testConstraint kit]} {
    set liberty [lacet::kit::path liberty]
    set lef [lacet::kit::path lef]
}

proc case {name} {
    return [file join $::cases $name]
}

# Pick the listed keys of a dict
proc pick {values args} {
    set result {}
    foreach key $args {
        lappend result [dict get $values $key]
    }
    return $result
}

# Header of the shipped Liberty

test libread-header-1 {units of the shipped Liberty} -constraints kit -body {
    pick [lacet::libread::header $liberty] time_unit voltage_unit current_unit \
        leakage_power_unit pulling_resistance_unit capacitive_load_unit delay_model
} -result {1ns 1V 1mA 1nW 1kohm {1.0 pf} table_lookup}

test libread-header-2 {thresholds and derate of the shipped Liberty} -constraints kit -body {
    pick [lacet::libread::header $liberty] \
        input_threshold_pct_rise input_threshold_pct_fall \
        output_threshold_pct_rise output_threshold_pct_fall \
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall \
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall \
        slew_derate_from_library
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0}

test libread-header-3 {nominal corner of the shipped Liberty} -constraints kit -body {
    set header [lacet::libread::header $liberty]
    list [expr {[dict get $header nom_voltage] == 1.8}] \
        [expr {[dict get $header nom_temperature] == 25}] \
        [expr {[dict get $header nom_process] == 1}] \
        [expr {[dict get $header default_max_transition] == 1.5}]
} -result {1 1 1 1}

test libread-header-4 {operating condition of the shipped Liberty} -constraints kit -body {
    set header [lacet::libread::header $liberty]
    set condition [dict get $header operating_conditions tt_025C_1v80]
    list [dict get $header default_operating_conditions] [dict keys [dict get $header operating_conditions]] \
        [expr {[dict get $condition voltage] == 1.8}] [expr {[dict get $condition temperature] == 25}] \
        [dict get $condition tree_type]
} -result {tt_025C_1v80 tt_025C_1v80 1 1 balanced_tree}

test libread-header-5 {supply voltages of the shipped Liberty} -constraints kit -body {
    set supplies [dict get [lacet::libread::header $liberty] voltage_map]
    list [expr {[dict get $supplies VPWR] == 1.8}] [expr {[dict get $supplies VGND] == 0}]
} -result {1 1}

test libread-header-6 {every header key is present, all numbers are doubles} -constraints kit -body {
    set header [lacet::libread::header $liberty]
    list [dict size $header] [string is double -strict [dict get $header nom_temperature]] \
        [string first . [dict get $header nom_temperature]]
} -result {23 1 2}

test libread-header-7 {operating conditions and voltage map keep the file order} -body {
    set header [lacet::libread::header [case good.lib]]
    list [dict keys [dict get $header operating_conditions]] [dict get $header voltage_map] \
        [dict get $header operating_conditions hot]
} -result {{typical hot} {VPWR 1.8 VGND 0.0} {voltage 1.6 process 1.0 temperature 100.0 tree_type balanced_tree}}

# Grids of the shipped Liberty

test libread-grids-1 {nor3_1 has one arc per input} -constraints kit -body {
    dict keys [lacet::libread::grids $liberty sky130_fd_sc_hd__nor3_1]
} -result {{Y A combinational negative_unate} {Y B combinational negative_unate} {Y C combinational negative_unate}}

test libread-grids-2 {nor3_1 index ends and pin limits} -constraints kit -body {
    set result {}
    dict for {key grid} [lacet::libread::grids $liberty sky130_fd_sc_hd__nor3_1] {
        lappend result [llength [dict get $grid index_1]] [llength [dict get $grid index_2]] \
            [lindex [dict get $grid index_1] 0] [lindex [dict get $grid index_1] end] \
            [lindex [dict get $grid index_2] 0] [lindex [dict get $grid index_2] end] \
            [dict get $grid max_transition] [dict get $grid max_capacitance]
    }
    set result
} -result [lrepeat 3 7 7 0.01 1.5 0.0005 0.052195 1.488547 0.052195]

test libread-grids-3 {short and full names give the same grids} -constraints kit -body {
    expr {[lacet::libread::grids $liberty nor3_1] eq [lacet::libread::grids $liberty sky130_fd_sc_hd__nor3_1]}
} -result 1

test libread-grids-4 {buf_8 arc and index ends} -constraints kit -body {
    set grids [lacet::libread::grids $liberty buf_8]
    set grid [dict get $grids {X A combinational positive_unate}]
    list [dict keys $grids] [lindex [dict get $grid index_1] end] [lindex [dict get $grid index_2] end]
} -result {{{X A combinational positive_unate}} 5.0 5.0}

test libread-grids-5 {ebufn_2 has data, enable and disable arcs} -constraints kit -body {
    dict keys [lacet::libread::grids $liberty sky130_fd_sc_hd__ebufn_2]
} -result {{Z A combinational positive_unate} {Z TE_B three_state_enable negative_unate} {Z TE_B three_state_disable positive_unate}}

test libread-grids-6 {ebufn_2 disable arc takes the cell_rise index, not the scalar transitions} -constraints kit -body {
    set grid [dict get [lacet::libread::grids $liberty ebufn_2] {Z TE_B three_state_disable positive_unate}]
    list [llength [dict get $grid index_1]] [lindex [dict get $grid index_2] 0]
} -result {7 0.0032537}

test libread-grids-7 {a cold read finds and parses a cell quickly} -constraints kit -body {
    set lacet::libread::cache [dict create]
    set microseconds [lindex [time {lacet::libread::grids $liberty sky130_fd_sc_hd__sdfbbn_1}] 0]
    lacet::progress "libread: cold read of sdfbbn_1 took [format %.2f [expr {$microseconds / 1e6}]] s"
    expr {$microseconds < 3e6}
} -result 1

# Grids of hand-written cases

test libread-grids-8 {cell_rise is taken ahead of cell_fall, continued and split index strings} -body {
    lacet::libread::grids [case good.lib] demo__inv_1
} -result {{Y A combinational negative_unate} {index_1 {0.01 1.5} index_2 {0.0005 0.05} max_transition 1.4 max_capacitance 0.07}}

test libread-grids-9 {first of two disable arcs wins, scalar cell_rise passes to cell_fall} -body {
    lacet::libread::grids [case good.lib] demo__tri_1
} -result {{Z TE_B three_state_disable positive_unate} {index_1 {0.1 0.2} index_2 {0.001 0.002} max_transition 1.5}}

test libread-grids-10 {first of two disable arcs wins in the other order, scalar tables give no index} -body {
    lacet::libread::grids [case good.lib] demo__tri_2
} -result {{Z TE_B three_state_disable positive_unate} {index_1 {0.3 0.4} index_2 {0.003 0.004}} {Z A combinational positive_unate} {index_1 {} index_2 {}}}

test libread-grids-11 {a cell with no output has no arcs} -body {
    lacet::libread::grids [case good.lib] other__inv_1
} -result {}

test libread-grids-12 {a damaged cell leaves the other cells readable} -body {
    lacet::libread::grids [case unbalanced.lib] demo__buf_1
} -result {}

# Values tables are never read

test libread-values-1 {header and grids do not change when every values table is garbled} -constraints kit -setup {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set directory [file join $base lacet-libread-[pid]]
    file mkdir $directory
    set garbled [file join $directory [file tail $liberty]]
    lacet::progress "libread: writing a copy of the Liberty with garbled values tables"
    set count [regsub -all {\mvalues\s*\([^)]*\)} [lacet::read_text $liberty] {values("garbled, nan, x")} text]
    lacet::write_atomic $garbled $text
    unset text
} -body {
    set same {}
    lappend same [expr {[lacet::libread::header $liberty] eq [lacet::libread::header $garbled]}]
    foreach cell {nor3_1 buf_8 ebufn_2 dfxtp_1 sdfbbn_1 a2111o_1 conb_1} {
        lappend same [expr {[lacet::libread::grids $liberty $cell] eq [lacet::libread::grids $garbled $cell]}]
    }
    set copy [lacet::read_text $garbled]
    list [expr {$count > 10000}] [regexp {values\("[-0-9]} $copy] \
        [expr {[regexp -all {values\("garbled} $copy] == $count}] $same
} -cleanup {
    file delete -force $directory
    unset -nocomplain copy
} -result [list 1 0 1 [lrepeat 8 1]]

# LEF areas

test libread-lef-1 {nor3_1 LEF area matches the Liberty area} -constraints kit -body {
    list [format %.4f [lacet::libread::lef_area $lef nor3_1]] \
        [format %.4f [lacet::libread::lef_area $lef sky130_fd_sc_hd__nor3_1]]
} -result {5.0048 5.0048}

test libread-lef-2 {buf_8 LEF area matches the Liberty area} -constraints kit -body {
    format %.4f [lacet::libread::lef_area $lef buf_8]
} -result 15.0144

test libread-lef-3 {a macro without SIZE does not borrow the next macro's SIZE} -body {
    list [lacet::libread::lef_area [case demo.lef] inv_1] \
        [catch {lacet::libread::lef_area [case demo.lef] nosize_1} message] $message
} -match glob -result {3.7536 1 {*/demo.lef: demo__nosize_1: MACRO has no SIZE}}

# Bad input

test libread-bad-1 {a header without time_unit fails naming the key} -body {
    lacet::libread::header [case no_time_unit.lib]
} -returnCodes error -match glob -result {*/no_time_unit.lib: time_unit: missing from the library header}

test libread-bad-2 {a cell that is not in the shipped Liberty fails naming the cell} -constraints kit -body {
    lacet::libread::grids $liberty nosuch_1
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__tt_025C_1v80.lib: nosuch_1: no such cell in the library}

test libread-bad-3 {a cell that is not in a small Liberty fails naming the cell} -body {
    lacet::libread::grids [case good.lib] demo__nand2_1
} -returnCodes error -match glob -result {*/good.lib: demo__nand2_1: no such cell in the library}

test libread-bad-4 {an unclosed group fails naming the cell} -body {
    lacet::libread::grids [case unbalanced.lib] inv_1
} -returnCodes error -match glob -result {*/unbalanced.lib: demo__inv_1: unbalanced brace: group cell opened on line 44 is not closed}

test libread-bad-5 {a brace too many fails naming the cell and the line} -body {
    lacet::libread::grids [case extra_brace.lib] inv_1
} -returnCodes error -match glob -result {*/extra_brace.lib: demo__inv_1: unbalanced brace: '\}' on line 52 closes nothing}

test libread-bad-6 {a last cell that swallows the library brace fails naming the cell} -body {
    lacet::libread::grids [case open_library.lib] inv_1
} -returnCodes error -match glob -result {*/open_library.lib: demo__inv_1: unbalanced brace: the library group is not closed}

test libread-bad-7 {an index that is not numbers fails naming the arc and the index} -body {
    lacet::libread::grids [case bad_index.lib] inv_1
} -returnCodes error -match glob -result {*/bad_index.lib: demo__inv_1 pin Y related_pin A combinational cell_rise index_2: not a finite number: 'fast'}

test libread-bad-8 {a name that only starts like a cell fails naming the name} -body {
    lacet::libread::grids [case good.lib] inv_1_x
} -returnCodes error -match glob -result {*/good.lib: inv_1_x: no such cell in the library}

test libread-bad-9 {an ambiguous short name fails naming the name} -body {
    lacet::libread::grids [case good.lib] inv_1
} -returnCodes error -match glob -result {*/good.lib: inv_1: short name matches several cells: *}

test libread-bad-10 {a missing Liberty fails naming the file} -body {
    lacet::libread::header [case nofile.lib]
} -returnCodes error -match glob -result {*/nofile.lib: file: cannot be read}

test libread-bad-11 {a macro that is not in the LEF fails naming the cell} -body {
    lacet::libread::lef_area [case demo.lef] nand2_1
} -returnCodes error -match glob -result {*/demo.lef: nand2_1: no such MACRO in the LEF}

test libread-bad-12 {a SIZE that is not a number fails naming the macro} -body {
    lacet::libread::lef_area [case demo.lef] wide_1
} -returnCodes error -match glob -result {*/demo.lef: demo__wide_1 SIZE width: not a finite number: '2.3x0'}

cleanupTests
