package require tcltest 2
namespace import ::tcltest::*
package require lacet
source [file join [file dirname [file dirname [file normalize [info script]]]] faults series_pfet.tcl]

set here [file dirname [file dirname [file normalize [info script]]]]
set spice [lacet::kit::path spice]

# Read a hand-written truth table: a header of inputs | outputs, then one row a vector
proc read_truth {path} {
    set rows {}
    set header {}
    foreach line [split [lacet::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set halves [split $line |]
        if {[llength $halves] != 2} {
            error "$path: cannot parse '$line'"
        }
        lassign $halves left right
        if {$header eq ""} {
            set header [list [string trim $left] [string trim $right]]
            continue
        }
        set out [dict create]
        foreach pin [lindex $header 1] value $right {
            dict set out $pin $value
        }
        lappend rows [dict create in [string trim $left] out $out]
    }
    return [dict create inputs [lindex $header 0] outputs [lindex $header 1] rows $rows]
}

# Flatten the timing groups of one output for comparison
proc groups {description output} {
    set result {}
    foreach arc [dict get $description $output arcs] {
        set edges {}
        foreach edge [dict get $arc edges] {
            lappend edges [list [dict get $edge input] [dict get $edge output] [dict get $edge side]]
        }
        lappend result [list [dict get $arc related_pin] [dict get $arc timing_type] \
            [dict get $arc timing_sense] $edges]
    }
    return $result
}

# Compare lists written over several lines with whitespace collapsed
customMatch lines {apply {{expected actual} {
    expr {[regsub -all {\s+} [string trim $expected] " "] eq $actual}
}}}

proc describe {name} {
    return [lacet::logic::describe [lacet::netlist::read_cell $::spice $name]]
}

# Compare truth tables with the hand-written ones
set number 0
foreach name {inv_1 nand2_1 a21oi_2 nor3_1 mux2i_1 xnor2_1 ebufn_2 buf_8} {
    incr number
    test logic-1.$number "truth table of $name" -body {
        set table [lacet::logic::truth_table [lacet::netlist::read_cell $spice $name]]
        set hand [read_truth [file join $here cases truth $name.txt]]
        lacet::progress "  $name: [llength [dict get $table rows]] rows"
        expr {$table eq $hand ? "same" : "table $table\nhand $hand"}
    } -result same
}

# Check the function and three_state strings
set number 0
foreach {name output function threeState} {
    inv_1   Y {(!A)}                   {}
    nand2_1 Y {(!A) | (!B)}            {}
    a21oi_2 Y {(!A1&!B1) | (!A2&!B1)}  {}
    nor3_1  Y {(!A&!B&!C)}             {}
    mux2i_1 Y {(!A0&!S) | (!A1&S)}     {}
    xnor2_1 Y {(!A&!B) | (A&B)}        {}
    ebufn_2 Z {(A)}                    {(TE_B)}
    buf_8   X {(A)}                    {}
} {
    incr number
    test logic-2.$number "function of $name" -body {
        set description [describe $name]
        list [dict keys $description] [dict get $description $output function] \
            [dict get $description $output three_state]
    } -result [list $output $function $threeState]
}

# Check every timing group and its sensitising side states
test logic-3.1 {arcs of inv_1} -body {
    groups [describe inv_1] Y
} -match lines -result {
    {A combinational negative_unate {{rise fall {}} {fall rise {}}}}
}

test logic-3.2 {arcs of nand2_1} -body {
    groups [describe nand2_1] Y
} -match lines -result {
    {A combinational negative_unate {{rise fall {B 1}} {fall rise {B 1}}}}
    {B combinational negative_unate {{rise fall {A 1}} {fall rise {A 1}}}}
}

test logic-3.3 {arcs of a21oi_2, with A1 sensitised only by A2 = 1 and B1 = 0} -body {
    groups [describe a21oi_2] Y
} -match lines -result {
    {A1 combinational negative_unate {{rise fall {A2 1 B1 0}} {fall rise {A2 1 B1 0}}}}
    {A2 combinational negative_unate {{rise fall {A1 1 B1 0}} {fall rise {A1 1 B1 0}}}}
    {B1 combinational negative_unate {{rise fall {A1 0 A2 0}} {fall rise {A1 0 A2 0}}
        {rise fall {A1 0 A2 1}} {fall rise {A1 0 A2 1}} {rise fall {A1 1 A2 0}} {fall rise {A1 1 A2 0}}}}
}

test logic-3.4 {arcs of nor3_1} -body {
    groups [describe nor3_1] Y
} -match lines -result {
    {A combinational negative_unate {{rise fall {B 0 C 0}} {fall rise {B 0 C 0}}}}
    {B combinational negative_unate {{rise fall {A 0 C 0}} {fall rise {A 0 C 0}}}}
    {C combinational negative_unate {{rise fall {A 0 B 0}} {fall rise {A 0 B 0}}}}
}

test logic-3.5 {arcs of mux2i_1, with S split by sense over A0 != A1} -body {
    groups [describe mux2i_1] Y
} -match lines -result {
    {A0 combinational negative_unate {{rise fall {A1 0 S 0}} {fall rise {A1 0 S 0}}
        {rise fall {A1 1 S 0}} {fall rise {A1 1 S 0}}}}
    {A1 combinational negative_unate {{rise fall {A0 0 S 1}} {fall rise {A0 0 S 1}}
        {rise fall {A0 1 S 1}} {fall rise {A0 1 S 1}}}}
    {S combinational negative_unate {{rise fall {A0 0 A1 1}} {fall rise {A0 0 A1 1}}}}
    {S combinational positive_unate {{rise rise {A0 1 A1 0}} {fall fall {A0 1 A1 0}}}}
}

test logic-3.6 {arcs of xnor2_1, both inputs split by sense} -body {
    groups [describe xnor2_1] Y
} -match lines -result {
    {A combinational negative_unate {{rise fall {B 0}} {fall rise {B 0}}}}
    {A combinational positive_unate {{rise rise {B 1}} {fall fall {B 1}}}}
    {B combinational negative_unate {{rise fall {A 0}} {fall rise {A 0}}}}
    {B combinational positive_unate {{rise rise {A 1}} {fall fall {A 1}}}}
}

test logic-3.7 {arcs of ebufn_2, with enable and disable} -body {
    groups [describe ebufn_2] Z
} -match lines -result {
    {A combinational positive_unate {{rise rise {TE_B 0}} {fall fall {TE_B 0}}}}
    {TE_B three_state_enable negative_unate {{fall fall_from_z {A 0}} {fall rise_from_z {A 1}}}}
    {TE_B three_state_disable positive_unate {{rise rise_to_z {A 0}} {rise fall_to_z {A 1}}}}
}

test logic-3.8 {arcs of buf_8} -body {
    groups [describe buf_8] X
} -match lines -result {
    {A combinational positive_unate {{rise rise {}} {fall fall {}}}}
}

test logic-3.9 {an edge is a dict with input, output and side} -body {
    set edge [lindex [dict get [describe nor3_1] Y arcs] 0 end 0]
    list [lindex [dict get [describe nor3_1] Y arcs] 0 end-1] [lsort [dict keys $edge]] \
        [dict get $edge input] [dict get $edge output] [dict get $edge side]
} -result {edges {input output side} rise fall {B 0 C 0}}

# Logic of a modified copy
test logic-4.1 {a doubled pfet length keeps the nor3_1 function} -body {
    set cell [lacet::fault::double_length [lacet::netlist::read_cell $spice nor3_1] X5]
    expr {[lacet::logic::describe $cell] eq [describe nor3_1]}
} -result 1

test logic-4.2 {continuation lines give the inverter function} -body {
    set cell [lacet::netlist::read_cell [file join $here cases netlist continued.spice] case__inv_continued]
    dict get [lacet::logic::describe $cell] Y function
} -result {(!A)}

# Outputs left at X
set unknown [file join $here cases netlist unknown_output.spice]

test logic-5.1 {an output driven to both rails fails with the vector} -body {
    lacet::logic::truth_table [lacet::netlist::read_cell $unknown case__fight]
} -returnCodes error -result "$unknown: case__fight: output Y is X at A=1"

test logic-5.2 {an output whose gate floats fails with the vector} -body {
    lacet::logic::describe [lacet::netlist::read_cell $unknown case__floating_gate]
} -returnCodes error -result "$unknown: case__floating_gate: output Y is X at A=0"

test logic-5.3 {the fight cell floats where neither device conducts} -body {
    set cell [lacet::netlist::read_cell $unknown case__fight]
    set pins [lacet::netlist::pins $cell]
    dict get [lacet::logic::evaluate $cell $pins 0] Y
} -result Z

cleanupTests
