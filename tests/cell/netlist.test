package require tcltest 2
namespace import ::tcltest::*
package require lacet
source [file join [file dirname [file dirname [file normalize [info script]]]] faults series_pfet.tcl]

set here [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $here cases netlist]
set spice [lacet::kit::path spice]
set cells {inv_1 nand2_1 a21oi_2 nor3_1 mux2i_1 xnor2_1 ebufn_2 buf_8}

proc case_file {name} {
    return [file join $::cases $name]
}

proc device {cell name} {
    foreach device [dict get $cell devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

proc without_lines {cell} {
    set result {}
    foreach device [dict get $cell devices] {
        lappend result [dict remove $device line]
    }
    return $result
}

proc lengths {cell} {
    set result {}
    foreach device [dict get $cell devices] {
        lappend result [dict get $device name] [dict get $device l]
    }
    return $result
}

# Map models to flavours
set number 0
foreach {model flavour channel} {
    sky130_fd_pr__nfet_01v8      nfet_01v8      n
    sky130_fd_pr__nfet_01v8_lvt  nfet_01v8_lvt  n
    sky130_fd_pr__pfet_01v8      pfet_01v8      p
    sky130_fd_pr__pfet_01v8_hvt  pfet_01v8_hvt  p
    sky130_fd_pr__pfet_01v8_lvt  pfet_01v8_lvt  p
    sky130_fd_pr__nfet_g5v0d10v5 nfet_g5v0d10v5 n
    sky130_fd_pr__pfet_g5v0d10v5 pfet_g5v0d10v5 p
} {
    incr number
    test netlist-1.$number "flavour and channel of $model" -body {
        set name [lacet::netlist::flavour $model]
        list $name [lacet::netlist::channel $name]
    } -result [list $flavour $channel]
}

test netlist-1.10 {a kit model outside the flavour list fails} -body {
    lacet::netlist::flavour sky130_fd_pr__special_nfet_01v8
} -returnCodes error -result "model: sky130_fd_pr__special_nfet_01v8: maps to no transistor flavour"

test netlist-1.11 {a model of another kit fails} -body {
    lacet::netlist::flavour nokit__nfet_01v8
} -returnCodes error -result "model: nokit__nfet_01v8: maps to no transistor flavour"

test netlist-1.12 {a flavour name without the model prefix fails} -body {
    lacet::netlist::flavour nfet_01v8
} -returnCodes error -result "model: nfet_01v8: maps to no transistor flavour"

test netlist-1.13 {an unknown flavour has no channel} -body {
    lacet::netlist::channel special_nfet_01v8
} -returnCodes error -result "flavour: special_nfet_01v8: is not a known transistor flavour"

# Read kit cells
test netlist-2.1 {nor3_1 by its short name} -body {
    set cell [lacet::netlist::read_cell $spice nor3_1]
    list [dict get $cell name] [dict get $cell ports] [llength [dict get $cell devices]] \
        [dict get $cell file]
} -result [list sky130_fd_sc_hd__nor3_1 {A B C VGND VNB VPB VPWR Y} 6 $spice]

test netlist-2.2 {the full name gives the same cell} -body {
    expr {[lacet::netlist::read_cell $spice sky130_fd_sc_hd__nor3_1]
        eq [lacet::netlist::read_cell $spice nor3_1]}
} -result 1

test netlist-2.3 {a device carries its nets, model, flavour, channel and size} -body {
    set device [device [lacet::netlist::read_cell $spice nor3_1] X5]
    dict remove $device line
} -result {name X5 drain a_109_297# gate B source a_193_297# bulk VPB model sky130_fd_pr__pfet_01v8_hvt flavour pfet_01v8_hvt type p w 1.0 l 0.15}

test netlist-2.4 {a device line number points at its line in the file} -body {
    set cell [lacet::netlist::read_cell $spice nor3_1]
    set lines [split [lacet::read_text $spice] \n]
    set result {}
    foreach device [dict get $cell devices] {
        lappend result [lindex [lindex $lines [expr {[dict get $device line] - 1}]] 0]
    }
    set result
} -result {X0 X1 X2 X3 X4 X5}

test netlist-2.5 {the text is the subcircuit exactly as the file holds it} -body {
    set text [dict get [lacet::netlist::read_cell $spice nor3_1] text]
    list [string match ".subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y\n*" $text] \
        [string match "*\nX5 *\n.ends\n" $text] \
        [expr {[string first "\n$text" [lacet::read_text $spice]] >= 0}] \
        [llength [split [string trimright $text \n] \n]]
} -result {1 1 1 8}

test netlist-2.6 {widths and lengths in micrometres} -body {
    set result {}
    foreach name {inv_1 ebufn_2} {
        foreach device [dict get [lacet::netlist::read_cell $spice $name] devices] {
            lappend result [dict get $device w] [dict get $device l]
        }
    }
    lsort -real -unique $result
} -result {0.15 0.42 0.64 0.65 0.94 1.0}

test netlist-2.7 {650000u reads exactly as 0.65} -body {
    set device [device [lacet::netlist::read_cell $spice inv_1] X0]
    list [expr {[dict get $device w] == 0.65}] [expr {[dict get $device l] == 0.15}]
} -result {1 1}

set expected {
    inv_1   {A}          {Y}
    nand2_1 {A B}        {Y}
    a21oi_2 {A1 A2 B1}   {Y}
    nor3_1  {A B C}      {Y}
    mux2i_1 {A0 A1 S}    {Y}
    xnor2_1 {A B}        {Y}
    ebufn_2 {A TE_B}     {Z}
    buf_8   {A}          {X}
}
set number 0
foreach {name inputs outputs} $expected {
    incr number
    test netlist-3.$number "pins of $name" -body {
        lacet::progress "  reading $name"
        lacet::netlist::pins [lacet::netlist::read_cell $spice $name]
    } -result [list inputs $inputs outputs $outputs power {VPWR VPB} ground {VGND VNB}]
}

test netlist-3.9 {a port that reaches no transistor fails} -body {
    lacet::netlist::pins [lacet::netlist::read_cell [case_file dangling.spice] case__dangling]
} -returnCodes error -result "[case_file dangling.spice]: case__dangling D: port reaches no transistor gate, drain or source"

# Continuation lines
test netlist-4.1 {ports and sizes on continuation lines} -body {
    set cell [lacet::netlist::read_cell [case_file continued.spice] case__inv_continued]
    set result [list [dict get $cell ports]]
    foreach device [dict get $cell devices] {
        lappend result [dict get $device name] [dict get $device type] \
            [dict get $device w] [dict get $device l] [dict get $device line]
    }
    set result
} -result {{A VGND VNB VPB VPWR Y} X0 n 0.65 0.15 6 X1 p 1.0 0.15 8}

test netlist-4.2 {the text keeps the continuation and comment lines} -body {
    set text [dict get [lacet::netlist::read_cell [case_file continued.spice] case__inv_continued] text]
    split [string trimright $text \n] \n
} -result {{.subckt case__inv_continued A VGND VNB} {+ VPB VPWR Y} {* pull-down} {X0 VGND A Y VNB sky130_fd_pr__nfet_01v8} {+ w=650000u l=150000u} {X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u} {+ l=150000u} .ends}

# Bad input
test netlist-5.1 {a cell the kit file does not hold} -body {
    lacet::netlist::read_cell $spice nokit_1
} -returnCodes error -result "$spice: sky130_fd_sc_hd__nokit_1: cell not in the netlist file"

test netlist-5.2 {a cell a case file does not hold} -body {
    lacet::netlist::read_cell [case_file continued.spice] nor3_1
} -returnCodes error -result "[case_file continued.spice]: sky130_fd_sc_hd__nor3_1: cell not in the netlist file"

test netlist-5.3 {a subcircuit that runs into the next .subckt} -body {
    lacet::netlist::read_cell [case_file missing_ends.spice] case__garbled
} -returnCodes error -result "[case_file missing_ends.spice]: case__garbled: subcircuit has no .ends before the next .subckt on line 7"

test netlist-5.4 {a subcircuit that runs into the end of the file} -body {
    lacet::netlist::read_cell [case_file missing_ends.spice] case__truncated
} -returnCodes error -result "[case_file missing_ends.spice]: case__truncated: subcircuit has no .ends before the end of the file"

test netlist-5.5 {a transistor with no width} -body {
    lacet::netlist::read_cell [case_file no_size.spice] case__no_width
} -returnCodes error -result "[case_file no_size.spice]: case__no_width X1: no w= on line 5"

test netlist-5.6 {a transistor with no length} -body {
    lacet::netlist::read_cell [case_file no_size.spice] case__no_length
} -returnCodes error -result "[case_file no_size.spice]: case__no_length X0: no l= on line 9"

test netlist-5.7 {a kit model that maps to no flavour} -body {
    lacet::netlist::read_cell [case_file bad_model.spice] case__special_model
} -returnCodes error -result "[case_file bad_model.spice]: case__special_model X0: model sky130_fd_pr__special_nfet_01v8 on line 4 maps to no transistor flavour"

test netlist-5.8 {a model of another kit} -body {
    lacet::netlist::read_cell [case_file bad_model.spice] case__foreign_model
} -returnCodes error -result "[case_file bad_model.spice]: case__foreign_model X1: model nokit__pfet_01v8 on line 10 maps to no transistor flavour"

test netlist-5.9 {a line that is no transistor} -body {
    lacet::netlist::read_cell [case_file unparsed.spice] case__resistor
} -returnCodes error -result "[case_file unparsed.spice]: case__resistor line 5: cannot parse 'R1 VPWR Y 10k'"

test netlist-5.13 {a netlist copy whose subcircuit line lost its ports} -body {
    lacet::netlist::read_cell [case_file no_ports.spice] case__noports
} -returnCodes error -result "[case_file no_ports.spice]: case__noports line 2: cannot parse the .subckt line"

test netlist-5.10 {a transistor line with a net missing} -body {
    lacet::netlist::read_cell [case_file unparsed.spice] case__short_line
} -returnCodes error -result "[case_file unparsed.spice]: case__short_line line 10: cannot parse 'X1 VPWR A sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u'"

test netlist-5.11 {a width with an unknown suffix} -body {
    lacet::netlist::read_cell [case_file unparsed.spice] case__bad_width
} -returnCodes error -result "[case_file unparsed.spice]: case__bad_width X0 w: not a length: '650000q'"

test netlist-5.12 {a netlist file that is missing} -body {
    lacet::netlist::read_cell [case_file absent.spice] nor3_1
} -returnCodes error -result "[case_file absent.spice]: file: cannot be read"

# Copies
test netlist-6.1 {write_copy writes the text and leaves no temporary file} -setup {
    set directory [makeDirectory copies]
} -body {
    set cell [lacet::netlist::read_cell $spice nor3_1]
    set path [lacet::netlist::write_copy $cell [file join $directory nor3_1.spice]]
    list [expr {$path eq [file join $directory nor3_1.spice]}] \
        [lsort [glob -tails -directory $directory *]] \
        [expr {[lacet::read_text $path] eq [dict get $cell text]}] \
        [expr {[without_lines [lacet::netlist::read_cell $path nor3_1]] eq [without_lines $cell]}]
} -cleanup {
    removeDirectory copies
} -result {1 nor3_1.spice 1 1}

test netlist-6.2 {double_length doubles one series pfet of nor3_1} -body {
    set cell [lacet::netlist::read_cell $spice nor3_1]
    set longer [lacet::fault::double_length $cell X5]
    lengths $longer
} -result {X0 0.15 X1 0.15 X2 0.15 X3 0.15 X4 0.15 X5 0.3}

test netlist-6.3 {double_length changes exactly one line of the text} -body {
    set cell [lacet::netlist::read_cell $spice nor3_1]
    set before [split [dict get $cell text] \n]
    set after [split [dict get [lacet::fault::double_length $cell X5] text] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [llength $before] [llength $after] $changed
} -result {9 9 {{X5 a_109_297# B a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=300000u}}}

test netlist-6.4 {other device fields stay as they were} -body {
    set cell [lacet::netlist::read_cell $spice nor3_1]
    set longer [lacet::fault::double_length $cell X5]
    set same {}
    foreach old [dict get $cell devices] new [dict get $longer devices] {
        lappend same [expr {[dict remove $old l] eq [dict remove $new l]}]
    }
    list $same [dict get $longer name] [dict get $longer ports] [dict get $longer file]
} -result [list {1 1 1 1 1 1} sky130_fd_sc_hd__nor3_1 {A B C VGND VNB VPB VPWR Y} $spice]

test netlist-6.5 {a doubled copy reads back with L = 0.3 um} -setup {
    set directory [makeDirectory doubled]
} -body {
    set cell [lacet::fault::double_length [lacet::netlist::read_cell $spice nor3_1] X2]
    set path [lacet::netlist::write_copy $cell [file join $directory nor3_1.spice]]
    list [lengths [lacet::netlist::read_cell $path sky130_fd_sc_hd__nor3_1]] \
        [lsort [glob -tails -directory $directory *]]
} -cleanup {
    removeDirectory doubled
} -result {{X0 0.15 X1 0.15 X2 0.3 X3 0.15 X4 0.15 X5 0.15} nor3_1.spice}

test netlist-6.6 {double_length finds l= on a continuation line} -body {
    set cell [lacet::netlist::read_cell [case_file continued.spice] case__inv_continued]
    set longer [lacet::fault::double_length $cell X1]
    list [lengths $longer] [lindex [split [dict get $longer text] \n] 6]
} -result {{X0 0.15 X1 0.3} {+ l=300000u}}

test netlist-6.7 {double_length of a device the cell does not hold} -body {
    lacet::fault::double_length [lacet::netlist::read_cell $spice nor3_1] X9
} -returnCodes error -result "$spice: sky130_fd_sc_hd__nor3_1 X9: no such transistor in the cell"

# The planted fault of tests/faults/series_pfet.tcl picks its device here
test netlist-6.8 {series pfets of nor3_1 are the two with no end on a supply} -body {
    lacet::fault::series_pfets [lacet::netlist::read_cell $spice nor3_1]
} -result {X4 X5}

test netlist-6.9 {an inverter has no series pfet} -body {
    lacet::fault::series_pfets [lacet::netlist::read_cell $spice inv_1]
} -result {}

cleanupTests
