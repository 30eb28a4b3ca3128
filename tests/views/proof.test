package require tcltest 2
namespace import ::tcltest::*
package require lacet

set cases [file join [file dirname [file dirname [file normalize [info script]]]] cases verilog]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-proof-[pid]]
set savedBuild [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
set savedPath $::env(PATH)
set ::env(LACET_BUILD) [file join $scratch build]
file mkdir $scratch
testConstraint tools [expr {[auto_execok sta] ne "" && [auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

# Build the views of the test library once
set library [lacet::write_atomic [file join $::env(LACET_BUILD) lib views tt.lib] \
    [lacet::read_text [file join $cases views.lib]]]
if {[testConstraint tools]} {
    lacet::verilog::build views
    set timing [lacet::verilog::timing $library]
    set inv [lacet::verilog::cell $library case_inv]
    set top [lacet::write_atomic [file join $scratch top.v] [lacet::proof::wrapper $inv]]
}
set verilog [file join $::env(LACET_BUILD) verilog views]
set sdf [file join $::env(LACET_BUILD) sdf views]

# Run the Icarus comparison of case_inv against an SDF and give the worst
# steps of the instance timed by the specify block and of the one timed by the SDF
proc compare {name sdfPath} {
    set rows [lacet::proof::cell $::library $::inv [file join $::verilog case_inv.v] $sdfPath \
        [file join $::scratch $name] $::timing]
    list [lacet::proof::worst_steps [lsearch -all -inline -index 3 $rows spec]] \
        [lacet::proof::worst_steps [lsearch -all -inline -index 3 $rows dut]]
}

puts "output classification"

test proof-1.1 {the echo of each command passes} -body {
    dict get [lacet::proof::classify "\n% read_liberty a.lib\n\n% read_sdf a.sdf\n" {{read_liberty a.lib} {read_sdf a.sdf}}] pass
} -result 1

test proof-1.2 {the banner passes} -body {
    set banner "OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.\nLicense GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>\n\nThis is free software, and you are free to change and redistribute it\nunder certain conditions; type `show_copying' for details. \nThis program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'."
    dict get [lacet::proof::classify "$banner\n% read_sdf a.sdf" {{read_sdf a.sdf}}] pass
} -result 1

test proof-1.3 {an unknown line fails} -body {
    set run [lacet::proof::classify "Warning 1210: a.lib line 66, missing rise_transition.\n% read_sdf a.sdf" {{read_sdf a.sdf}}]
    list [dict get $run pass] [dict get $run unclassified]
} -result {0 {{Warning 1210: a.lib line 66, missing rise_transition.}}}

test proof-1.4 {empty output fails, because no command echoed} -body {
    set run [lacet::proof::classify "" {{read_liberty a.lib} {read_sdf a.sdf}}]
    list [dict get $run pass] [dict get $run missing]
} -result {0 {{read_liberty a.lib} {read_sdf a.sdf}}}

test proof-1.5 {echoes out of order fail} -body {
    set run [lacet::proof::classify "% b\n% a" {a b}]
    list [dict get $run pass] [dict get $run unclassified] [dict get $run missing]
} -result {0 {{% b}} b}

puts "OpenSTA reads"

test proof-2.1 {the written SDF reads clean} -constraints tools -body {
    set run [lacet::proof::read_check $library $top top [file join $sdf case_inv.sdf] [file join $scratch clean] read]
    list [dict get $run pass] [dict get $run code] [dict get $run unclassified]
} -result {1 0 {}}

test proof-2.2 {an SDF with a garbled IOPATH line fails the read} -constraints tools -body {
    set run [lacet::proof::read_check $library $top top [file join $cases garbled.sdf] [file join $scratch garbled] read]
    list [dict get $run pass] [llength [dict get $run unclassified]] \
        [string match {Error: */garbled.sdf line 16, syntax error} [lindex [dict get $run unclassified] 0]] \
        [dict get $run missing]
} -result {0 1 1 {{read_sdf *garbled.sdf}}} -match glob

test proof-2.3 {a missing SDF fails before OpenSTA runs} -constraints tools -body {
    lacet::proof::read_check $library $top top [file join $scratch absent.sdf] [file join $scratch absent] read
} -returnCodes error -match glob -result {*absent.sdf: file: cannot be read}

test proof-2.4 {OpenSTA missing from PATH fails} -body {
    set ::env(PATH) [makeDirectory empty $scratch]
    lacet::proof::opensta [file join $scratch nosta] read {{read_liberty a.lib}}
} -cleanup {
    set ::env(PATH) $savedPath
} -returnCodes error -result {sta: tool: is not installed (not found on PATH)}

puts "Icarus comparisons"

test proof-3.1 {the written views of case_inv time to the step through both instances} -constraints tools -body {
    compare written [file join $sdf case_inv.sdf]
} -result {0 0}

test proof-3.2 {a swapped rise and fall in the SDF fails the comparison by 20 ps} -constraints tools -body {
    compare swapped [file join $cases swapped.sdf]
} -result {0 20000}

test proof-3.3 {an SDF delay one step long fails the comparison} -constraints tools -body {
    compare one_step [file join $cases one_step.sdf]
} -result {0 1}

test proof-3.4 {a delay longer than the testbench window fails} -constraints tools -body {
    compare long [file join $cases long.sdf]
} -returnCodes error -match glob -result {*tb.log: case_inv A rise to Y (no side inputs), dut: output at x before the edge, not 1}

test proof-3.5 {the non-unate and three-state cells time to the step} -constraints tools -body {
    set worst {}
    foreach name {case_xnor case_ebufn} {
        set rows [lacet::proof::cell $library [lacet::verilog::cell $library $name] [file join $verilog $name.v] \
            [file join $sdf $name.sdf] [file join $scratch $name] $timing]
        lappend worst [llength $rows] [lacet::proof::worst_steps $rows]
    }
    set worst
} -result {16 0 12 0}

test proof-3.6 {Icarus missing from PATH fails} -body {
    set ::env(PATH) [makeDirectory empty $scratch]
    lacet::proof::icarus [file join $scratch noicarus] tb [list $library]
} -cleanup {
    set ::env(PATH) $savedPath
} -returnCodes error -result {iverilog: tool: is not installed (not found on PATH)}

test proof-3.7 {a missing source fails} -constraints tools -body {
    lacet::proof::icarus [file join $scratch nosource] tb [list [file join $scratch absent.v]]
} -returnCodes error -match glob -result {*absent.v: file: cannot be read}

test proof-3.8 {an unknown simulator line fails} -body {
    lacet::proof::windows "edge 0 10 1 1\nSDF WARNING: x.sdf:3: Unable to match ModPath A -> Y in tb.dut\nend 0 20" tb.log
} -returnCodes error -result {tb.log: line 2: unclassified simulator output: SDF WARNING: x.sdf:3: Unable to match ModPath A -> Y in tb.dut}

test proof-3.9 {a simulation that stops inside a window fails} -body {
    lacet::proof::windows "edge 0 10 1 1\nchange spec Y 0 15" tb.log
} -returnCodes error -result {tb.log: edge 0: the simulation ended inside its window}

puts "chain"

set report {Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 ^ input external delay
   0.000000    0.000000 ^ in (in)
   0.034375    0.034375 v u0/Y (case_inv)
   0.000000    0.034375 v out (out)
               0.034375   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)

% report_checks
Startpoint: in (input port)
   0.000000    0.000000 v in (in)
   0.043750    0.043750 ^ u0/Y (case_inv)
               0.043750   data arrival time
}

test proof-4.1 {stage delays are read per input edge} -body {
    lacet::proof::stage_delays $report r.txt
} -result {rise {{u0/Y fall 0.034375}} fall {{u0/Y rise 0.04375}}}

test proof-4.2 {an unknown report line fails} -body {
    lacet::proof::stage_delays [string map {{Path Type: max} {Path Typo: max}} $report] r.txt
} -returnCodes error -result {r.txt: line 4: unclassified OpenSTA output: Path Typo: max}

test proof-4.3 {a report without the falling path fails} -body {
    lacet::proof::stage_delays [lindex [split $report %] 0] r.txt
} -returnCodes error -result {r.txt: paths: no path from a fall of in}

puts "whole library"

test proof-5.1 {every view of the test library reads clean and times to the step} -constraints tools -body {
    set result [lacet::proof::run views]
    list [llength [dict get $result runs]] [lmap run [dict get $result runs] {dict get $run pass}] \
        [dict get $result arcs] [dict get $result chain] [lacet::proof::worst_steps [dict get $result rows]]
} -result {4 {1 1 1 1} 16 6 0}

test proof-5.2 {a library without views fails} -constraints tools -setup {
    lacet::write_atomic [file join $::env(LACET_BUILD) lib bare tt.lib] [lacet::read_text $library]
} -body {
    lacet::proof::run bare
} -returnCodes error -match glob -result {*verilog/bare/case_inv.v: file: cannot be read}

test proof-5.3 {lacet bench views needs a library} -body {
    set channel [open [list | [info nameofexecutable] [file join [lacet::root] bin lacet] bench views 2>@1] r]
    set output [read $channel]
    list [catch {close $channel}] [lindex [split $output \n] 0]
} -match glob -result {1 {usage: lacet *}}

test proof-5.4 {lacet bench views of a missing library fails with its file} -body {
    set channel [open [list | [info nameofexecutable] [file join [lacet::root] bin lacet] bench views absent 2>@1] r]
    set output [read $channel]
    list [catch {close $channel}] [string trim $output]
} -match glob -result {1 {lacet: *absent/tt.lib: file: cannot be read}}

file delete -force $scratch
if {[llength $savedBuild]} {
    set ::env(LACET_BUILD) [lindex $savedBuild 0]
} else {
    unset ::env(LACET_BUILD)
}
cleanupTests
