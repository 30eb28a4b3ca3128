package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases report]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-report-[pid]]
set build [file join $scratch build]
set figures [file join $build figures kit]
set saved [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]

proc case_file {name} {
    return [file join $::cases $name]
}

proc fresh {} {
    file delete -force $::scratch
    file mkdir $::figures
    set ::env(LACET_BUILD) $::build
}

proc clean {} {
    file delete -force $::scratch
    if {[llength $::saved]} {
        set ::env(LACET_BUILD) [lindex $::saved 0]
    } else {
        unset -nocomplain ::env(LACET_BUILD)
    }
}

# Write a tab-separated table with a header line
proc write_table {path header rows} {
    set lines [list [join $header \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write unseen.tsv from rows of cell, pin, class, ratio and written
proc write_unseen {rows} {
    set table {}
    foreach row $rows {
        lassign $row cell pin class ratio written
        lappend table [list sky130_fd_sc_hd__$cell $pin $class $ratio 0.0012 "0.05 0.012" 36 7x7 0 $written]
    }
    write_table [file join $::figures unseen.tsv] \
        {cell related_pin class ratio error_ns at count grid exhausted written} $table
}

# Write path.tsv with one row an error percentage, and converged.tsv with one
# row a {ratio halving_ps} pair
proc write_path {errors {convention {-2.5 1.5}} {disable {12.0 -4.0}} {converged {{0.40 0.02} {0.25 0.05}}}} {
    foreach name {path convention disable} list [list $errors $convention $disable] {
        set table {}
        foreach error $list output {rise fall} {
            lappend table [list $output 0.1 0.02 0.2 0.21 $error]
        }
        write_table [file join $::figures $name.tsv] {output slew load sta_ns spice_ns error_pct} $table
    }
    set table {}
    foreach pair $converged output {rise_to_z fall_to_z} {
        lassign $pair ratio halving
        lappend table [list sky130_fd_sc_hd__ebufn_2 TE_B $output 1.5 0.0032537 0.0685 0.0561 0.0561 $halving 0.0124 $ratio]
    }
    write_table [file join $::figures converged.tsv] \
        {cell related_pin output slew load table_ns fine_ns half_ns halving_ps error_ns ratio} $table
}

# Every class has a smaller and a larger written row in either order, and buf_8 is left out with larger ratios.
set unseenRows {
    {nor3_1 A cell_rise 0.62 1}
    {nor3_1 B cell_rise 0.81 1}
    {nor3_1 A cell_fall 0.93 1}
    {nor3_1 B cell_fall 0.47 1}
    {nor3_1 A rise_transition 0.35 1}
    {nor3_1 C rise_transition 0.58 1}
    {nor3_1 A fall_transition 0.74 1}
    {nor3_1 C fall_transition 0.29 1}
    {ebufn_2 TE_B enable_cell_rise 0.44 1}
    {ebufn_2 TE_B enable_cell_rise 0.21 1}
    {ebufn_2 TE_B enable_cell_fall 0.36 1}
    {ebufn_2 TE_B enable_rise_transition 0.12 1}
    {ebufn_2 TE_B enable_fall_transition 0.18 1}
    {ebufn_2 TE_B disable_cell_rise 0.52 1}
    {ebufn_2 TE_B disable_cell_fall 0.66 1}
    {ebufn_2 TE_B disable_cell_fall 0.91 0}
    {buf_8 A cell_rise 1.25 0}
    {buf_8 A cell_fall 1.40 0}
    {buf_8 A rise_transition 1.10 0}
    {buf_8 A fall_transition 2.00 0}
}
set unseenPrinted "unseen_cell_rise = 0.8100
unseen_cell_fall = 0.9300
unseen_rise_transition = 0.5800
unseen_fall_transition = 0.7400
unseen_enable_cell_rise = 0.4400
unseen_enable_cell_fall = 0.3600
unseen_enable_rise_transition = 0.1200
unseen_enable_fall_transition = 0.1800
unseen_disable_cell_rise = 0.5200
unseen_disable_cell_fall = 0.6600
"

set disablePrinted "disable_second_pct = 12.000\ndisable_converged_ratio = 0.4000\ndisable_converged_halving_ps = 0.0500\n"

puts "pending list"

test report-1.1 {rows that name only unbuilt parts pass} -body {
    lacet::report::check_pending [case_file pending_unbuilt.txt]
} -output "[case_file pending_unbuilt.txt]: 4 rows, none names an accuracy figure\nnot met yet: 0 parts that miss their limit (measured errors above), 4 parts not built yet, 0 other open items\n"

test report-1.2 {pending rows hold key, reason and line number} -body {
    lindex [lacet::report::pending_rows [case_file pending_unbuilt.txt]] 2
} -result {lacet:arc:ebufn_2/three_state_enable {not built yet: TE_B to Z enable arc} 6}

set number 2
foreach {name line key} {
    pending_arcs.txt       3 lacet_kit:arcs:sky130_fd_sc_hd__nor3_1/tt/delay/A-Y/rise
    pending_reference.txt  2 lacet_kit:reference
    pending_unseen.txt     2 lacet_kit:spec:unseen_cell_rise
    pending_path_error.txt 2 lacet_kit:spec:path_error_pct
    pending_held_out.txt   2 lacet_devices:spec:held_out_nfet_01v8
} {
    incr number
    test report-1.$number "a pending row $key fails" -body {
        lacet::report::check_pending [case_file $name]
    } -returnCodes error \
        -result "[case_file $name]: accuracy figure: stands on the pending list: line $line: $key"
}

test report-1.10 {signoff's arcs item of one cell may stand with a tool reason} -body {
    lacet::report::check_pending [case_file pending_tool_arcs.txt]
} -output "[case_file pending_tool_arcs.txt]: 2 rows, none names an accuracy figure, 1 of them signoff's arcs item of a cell that signoff cannot serve\nnot met yet: 0 parts that miss their limit (measured errors above), 1 parts not built yet, 1 other open items\n"

test report-1.11 {the same item without a tool reason fails} -body {
    lacet::report::check_pending [case_file pending_arcs.txt]
} -returnCodes error -match glob -result {*stands on the pending list: line 3: lacet_kit:arcs:*}

test report-1.12 {a tool reason on the whole arcs item fails} -body {
    lacet::report::check_pending [case_file pending_tool_whole.txt]
} -returnCodes error -match glob -result {*stands on the pending list: line 2: lacet_kit:arcs}

test report-1.17 {a tool reason on the arcs item of a cell that signoff can serve fails} -body {
    lacet::report::check_pending [case_file pending_tool_other.txt]
} -returnCodes error -match glob -result {*stands on the pending list: line 2: lacet_kit:arcs:sky130_fd_sc_hd__nor3_1/*}

test report-1.13 {a tool reason on a project figure fails} -body {
    lacet::report::check_pending [case_file pending_tool_unseen.txt]
} -returnCodes error -match glob -result {*stands on the pending list: line 2: lacet_kit:spec:unseen_enable_cell_rise}

test report-1.14 {a fault row whose fault a configuration beside the list plants fails} -body {
    lacet::report::check_pending [case_file built_fault/pending]
} -returnCodes error -result "[case_file built_fault/pending]: line 3: lacet:fault:mux2i_1_tables_swapped is built: case.toml plants the fault mux2i_1_tables_swapped"

test report-1.15 {a fault row whose fault is not planted yet stands} -body {
    lacet::report::check_pending [case_file built_fault/unbuilt]
} -output "[case_file built_fault/unbuilt]: 1 rows, none names an accuracy figure\nnot met yet: 0 parts that miss their limit (measured errors above), 1 parts not built yet, 0 other open items\n"

test report-1.16 {the rows are counted by kind: misses, not built yet, and other open items} -body {
    lacet::report::check_pending [case_file pending_kinds.txt]
} -output "[case_file pending_kinds.txt]: 4 rows, none names an accuracy figure\nnot met yet: 2 parts that miss their limit (measured errors above), 1 parts not built yet, 1 other open items\n"

test report-1.8 {a row with a key and no reason fails} -body {
    lacet::report::check_pending [case_file pending_no_reason.txt]
} -returnCodes error -result "[case_file pending_no_reason.txt]: line 3: a row needs a key and a reason"

test report-1.9 {a missing pending file fails} -body {
    lacet::report::check_pending [case_file pending_missing.txt]
} -returnCodes error -result "[case_file pending_missing.txt]: file: cannot be read"

puts "figure tables"

test report-2.1 {a missing figure table fails} -body {
    lacet::bench::read_rows [case_file rows_missing.tsv]
} -returnCodes error -result "[case_file rows_missing.tsv]: file: cannot be read"

test report-2.2 {a row with a field too few fails} -body {
    lacet::bench::read_rows [case_file rows_short.tsv]
} -returnCodes error -result "[case_file rows_short.tsv]: line 3: has 2 fields, not 3"

test report-2.3 {a row with a field too many fails} -body {
    lacet::bench::read_rows [case_file rows_long.tsv]
} -returnCodes error -result "[case_file rows_long.tsv]: line 2: has 4 fields, not 3"

test report-2.4 {a table with only a header fails} -body {
    lacet::bench::read_rows [case_file rows_header_only.tsv]
} -returnCodes error -result "[case_file rows_header_only.tsv]: rows: holds no figures"

test report-2.5 {rows read back as dicts by column} -setup fresh -body {
    write_unseen [lrange $unseenRows 0 1]
    lacet::bench::read_rows [file join $figures unseen.tsv]
} -cleanup clean -result [list \
    {cell sky130_fd_sc_hd__nor3_1 related_pin A class cell_rise ratio 0.62 error_ns 0.0012 at {0.05 0.012} count 36 grid 7x7 exhausted 0 written 1} \
    {cell sky130_fd_sc_hd__nor3_1 related_pin B class cell_rise ratio 0.81 error_ns 0.0012 at {0.05 0.012} count 36 grid 7x7 exhausted 0 written 1}]

puts "worst and misses"

set smaller {cell nor3_1 related_pin A class cell_rise ratio 0.62}
set larger {cell nor3_1 related_pin B class cell_rise ratio 0.81}
set other {cell nor3_1 related_pin A class cell_fall ratio 0.93}

test report-3.1 {the worst of a class is the larger ratio when it comes last} -body {
    set worst [lacet::bench::worst_by_class [list $smaller $larger $other]]
    list [dict keys $worst] [dict get $worst cell_rise related_pin] [dict get $worst cell_fall ratio]
} -result {{cell_rise cell_fall} B 0.93}

test report-3.2 {the worst of a class is the larger ratio when it comes first} -body {
    set worst [lacet::bench::worst_by_class [list $other $larger $smaller]]
    list [dict keys $worst] [dict get $worst cell_rise related_pin] [dict get $worst cell_fall ratio]
} -result {{cell_fall cell_rise} B 0.93}

test report-3.3 {a ratio just above 1 misses and a ratio of exactly 1 does not} -body {
    set misses [lacet::bench::misses {
        {cell sky130_fd_sc_hd__nor3_1 class cell_rise ratio 1.001}
        {cell sky130_fd_sc_hd__buf_8 class cell_rise ratio 1.0}
    }]
    list [dict keys $misses] [llength [dict get $misses sky130_fd_sc_hd__nor3_1]]
} -result {sky130_fd_sc_hd__nor3_1 1}

puts "printed figures"

test report-4.1 {print gives the worst written row of each class and the largest path error} -setup {
    fresh
    write_unseen $unseenRows
    write_path {-7.0 3.0}
} -body {
    lacet::bench::print kit
} -cleanup clean -output "${unseenPrinted}path_error_pct = 7.000\nload_convention_error_pct = 2.500\n${disablePrinted}"

test report-4.2 {print takes the largest path error when it comes last} -setup {
    fresh
    write_unseen $unseenRows
    write_path {3.0 -7.0}
} -body {
    lacet::bench::print kit
} -cleanup clean -output "${unseenPrinted}path_error_pct = 7.000\nload_convention_error_pct = 2.500\n${disablePrinted}"

test report-4.3 {print takes a positive path error that is the largest} -setup {
    fresh
    write_unseen [lreverse $unseenRows]
    write_path {-3.0 7.25}
} -body {
    lacet::bench::print kit
} -cleanup clean -output "${unseenPrinted}path_error_pct = 7.250\nload_convention_error_pct = 2.500\n${disablePrinted}"

test report-4.6 {the load convention takes its larger error when it comes last} -setup {
    fresh
    write_unseen $unseenRows
    write_path {-7.0 3.0} {1.5 -2.75}
} -body {
    lacet::bench::print kit
} -cleanup clean -output "${unseenPrinted}path_error_pct = 7.000\nload_convention_error_pct = 2.750\n${disablePrinted}"

test report-4.7 {a missing load convention table fails} -setup {
    fresh
    write_unseen $unseenRows
    write_path {-7.0 3.0}
    file delete [file join $::figures convention.tsv]
} -body {
    lacet::bench::print kit
} -cleanup clean -returnCodes error -match glob -output * -result {*convention.tsv: file: cannot be read}

test report-4.4 {a class with no written row fails} -setup {
    fresh
    write_unseen [lsearch -all -inline -not -glob $unseenRows {nor3_1 * fall_transition *}]
    write_path {-7.0 3.0}
} -body {
    lacet::bench::print kit
} -cleanup clean -returnCodes error \
    -result "[file join $figures unseen.tsv]: fall_transition: no unseen-point figure for this arc class"

test report-4.5 {a missing arc class fails} -setup {
    fresh
    write_unseen [lsearch -all -inline -not -glob $unseenRows {* * cell_fall *}]
    write_path {-7.0 3.0}
} -body {
    lacet::bench::print kit
} -cleanup clean -returnCodes error \
    -result "[file join $figures unseen.tsv]: cell_fall: no unseen-point figure for this arc class"

test report-4.6 {a missing path table fails} -setup {
    fresh
    write_unseen $unseenRows
} -body {
    lacet::bench::print kit
} -cleanup clean -returnCodes error -result "[file join $figures path.tsv]: file: cannot be read"

test report-4.8 {the disable comparison takes its larger ratio and halving when each comes last} -setup {
    fresh
    write_unseen $unseenRows
    write_path {-7.0 3.0} {-2.5 1.5} {12.0 -4.0} {{0.25 0.02} {1.05 0.11}}
} -body {
    lacet::bench::print kit
} -cleanup clean -output "${unseenPrinted}path_error_pct = 7.000\nload_convention_error_pct = 2.500\ndisable_second_pct = 12.000\ndisable_converged_ratio = 1.0500\ndisable_converged_halving_ps = 0.1100\n"

test report-4.9 {the disable comparison takes its larger ratio and halving when each comes first} -setup {
    fresh
    write_unseen $unseenRows
    write_path {-7.0 3.0} {-2.5 1.5} {12.0 -4.0} {{1.05 0.11} {0.25 0.02}}
} -body {
    lacet::bench::print kit
} -cleanup clean -output "${unseenPrinted}path_error_pct = 7.000\nload_convention_error_pct = 2.500\ndisable_second_pct = 12.000\ndisable_converged_ratio = 1.0500\ndisable_converged_halving_ps = 0.1100\n"

test report-4.10 {a missing disable comparison table fails} -setup {
    fresh
    write_unseen $unseenRows
    write_path {-7.0 3.0}
    file delete [file join $::figures converged.tsv]
} -body {
    lacet::bench::print kit
} -cleanup clean -returnCodes error -match glob -output * -result {*converged.tsv: file: cannot be read}

test report-4.11 {a garbled ratio in the disable comparison fails} -setup {
    fresh
    write_unseen $unseenRows
    write_path {-7.0 3.0} {-2.5 1.5} {12.0 -4.0} {{0.25 0.02} {high 0.03}}
} -body {
    lacet::bench::print kit
} -cleanup clean -returnCodes error -match glob -output * -result {*entry 1 ratio: not a finite number: 'high'}

# Two-core timing

proc timing_file {text} {
    file mkdir $::scratch
    set path [file join $::scratch timing.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test report-9.1 {the wall times and cores read back} -body {
    lacet::report::fit_timing [timing_file "fits 95.5\nsplits 88.0\ncores 8\nlist 0-7\n"]
} -cleanup clean -result {fits 95.5 splits 88.0 cores 8.0 list 0-7}

foreach {name text message} {
    missing-splits "fits 95.5\ncores 2\nlist 0,1\n" {splits: missing, run make timing}
    missing-cores "fits 95.5\nsplits 88.0\nlist 0,1\n" {cores: missing, run make timing}
    garbled "fits 95.5\nsplits soon\ncores 2\nlist 0,1\n" {line 2: not a finite number: 'soon'}
    repeated "fits 95.5\nfits 90\nsplits 1\ncores 2\nlist 0,1\n" {line 2: unparsable line: fits 90}
    unknown "fits 95.5\nsweeps 3\nsplits 1\ncores 2\nlist 0,1\n" {line 2: unparsable line: sweeps 3}
} {
    test report-9.$name "a bad timing file fails: $name" -body {
        lacet::report::fit_timing [timing_file $text]
    } -cleanup clean -returnCodes error -match glob -result "*timing.txt: $message"
}

test report-9.absent {a missing timing file fails} -body {
    lacet::report::fit_timing [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt: file: cannot be read}

# Cost of the ACM device against BSIM4

test report-10.1 {the kit inverter loads the kit and the ACM one loads OSDI with cards and no geometry} -setup {
    fresh
    file mkdir [file join $build osdi]
    set osdi [file join $build osdi acm.osdi]
    close [open $osdi w]
    set channel [open $osdi.sha256 w]
    puts $channel "[lindex [exec sha256sum [file join [lacet::root] veriloga acm.va]] 0]  veriloga/acm.va"
    puts $channel "[lindex [exec sha256sum $osdi] 0]  build/osdi/acm.osdi"
    close $channel
    file mkdir [file join $build fits] [file join $build sweeps]
    foreach name {nfet_01v8_l0p15_w1_t27 pfet_01v8_hvt_l0p15_w1_t27} {
        foreach input [list [lacet::sweep::path $name] [lacet::capacitance::path $name] [lacet::swing::path $name]] {
            set channel [open $input w]
            puts $channel "input of $name"
            close $channel
        }
        set sweepHash [lindex [exec sha256sum [lacet::sweep::path $name]] 0]
        set text "# generated by lacet fit $name from its sweep file, sha256 $sweepHash\ndevice $name\nseconds 1\n"
        foreach parameter [lacet::acm::names] value {0.7 0.5 0.9 1e-6 0.03 0.05 0.2 0.5 1.3 1000.0 0.0 0.0 0.0 250.0 0.025865} {
            append text "parameter $parameter $value\n"
        }
        append text "stage joint cost 1 iterations 3 reason tolerance points 900\nagreement currents 10 worst_ulp 0\n"
        set channel [open [file join $build fits $name.params] w]
        puts -nonewline $channel $text
        close $channel
        set text [format "# generated by lacet capacitance %s from its capacitance file, sha256 %s,\
its swing file, sha256 %s, and its parameter file, sha256 %s\n" $name [lindex [exec sha256sum [lacet::capacitance::path $name]] 0] \
            [lindex [exec sha256sum [lacet::swing::path $name]] 0] [lindex [exec sha256sum [file join $build fits $name.params]] 0]]
        append text "device $name\nseconds 0.2\n"
        foreach fit $lacet::capacitance::fits {
            foreach parameter [lacet::acm::capacitance_names] value {8e-3 2.5e-16 1e-16 0.8 0.4} {
                append text "$fit parameter $parameter $value\n"
            }
            append text "$fit fit iterations 10 reason tolerance points 30\n$fit bounds none\n"
            foreach kind [lacet::capacitance::kinds] {
                append text "$fit worst $kind pct 2.5 vg 1.8 vd 0.18 vs 0\n"
            }
            foreach kind [lacet::swing::kinds] {
                append text "$fit swing $kind pct 1.5\n"
            }
        }
        set channel [open [file join $build fits $name.caps] w]
        puts -nonewline $channel $text
        close $channel
    }
} -body {
    set kit [lacet::report::cost_deck kit 20 2n]
    set acm [lacet::report::cost_deck acm 20 ""]
    set without [lacet::report::cost_deck acm_without_rs 20 ""]
    list [regexp -all -line {^x[np] .* sky130_fd_pr__\S+ w=1 l=0.15$} $kit] [regexp -all {pre_osdi} $kit] \
        [regexp -all -line {^N[np] y a \S+ \S+ card_\S+$} $acm] [regexp -all -line {^\.model card_\S+ acm type=(1|-1) .* w=1e-6 l=1.5e-7 cox=0.008 } $acm] \
        [regexp -line -inline {^tran .*$} $kit] [regexp -all {^tran} $acm] \
        [regexp -all { rs=250.0 } $acm] [regexp -all { rs=0.0 } $without] [regexp -all { rs=250.0 } $without]
} -cleanup clean -result {2 0 2 2 {{tran 1p 2n}} 0 2 2 0}

test report-10.2 {the ACM inverter without its OSDI file fails} -setup fresh -body {
    lacet::report::cost_deck acm 20 ""
} -cleanup clean -returnCodes error -match glob -result {*osdi/acm.osdi: file: the OSDI device is missing, run make osdi}

test report-10.3 {a run that prints no point count fails} -setup {
    fresh
    rename lacet::report::raw saved_raw
    proc lacet::report::raw {directory deck} {
        set channel [open [file join $directory [file rootname $deck].out] w]
        puts $channel "no count here"
        close $channel
        return 1.0
    }
} -body {
    lacet::report::cost $scratch kit
} -cleanup {
    rename lacet::report::raw {}
    rename saved_raw lacet::report::raw
    clean
} -returnCodes error -match glob -result {*cost_kit_op_short.sp: points: no transient point count in the output}

test report-10.4 {a long transient with no more points than the short one fails} -setup {
    fresh
    rename lacet::report::raw saved_raw
    proc lacet::report::raw {directory deck} {
        set channel [open [file join $directory [file rootname $deck].out] w]
        puts $channel "lacet_points = 2.032000e+03"
        close $channel
        return 1.0
    }
} -body {
    lacet::report::cost $scratch kit
} -cleanup {
    rename lacet::report::raw {}
    rename saved_raw lacet::report::raw
    clean
} -returnCodes error -match glob -result {*: kit: the long transient took no more points than the short one}

# Runs of 1 s and 3 s over 2000 more operating points give 1 ms each, and
# runs of 1 s and 2 s over 1000 more transient points give 1 ms each
test report-10.5 {the costs are the differences of the long and short runs over their points} -setup {
    fresh
    rename lacet::report::raw saved_raw
    proc lacet::report::raw {directory deck} {
        set times {op_short 1.0 op_long 3.0 tran_short 1.0 tran_long 2.0}
        set counts {op_short 0 op_long 0 tran_short 500 tran_long 1500}
        regexp {cost_kit_(\w+)\.sp} $deck -> key
        set channel [open [file join $directory [file rootname $deck].out] w]
        puts $channel "lacet_points = [dict get $counts $key]"
        close $channel
        return [dict get $times $key]
    }
} -body {
    set figures [lacet::report::cost $scratch kit]
    list [format %.4g [dict get $figures op]] [format %.4g [dict get $figures tran]] [dict get $figures steps]
} -cleanup {
    rename lacet::report::raw {}
    rename saved_raw lacet::report::raw
    clean
} -result {0.001 0.001 1000}

clean
puts "kit median from signoff's report"

proc median_case {inputHash {value 9.0021}} {
    set library [file join $::scratchMedian tt.lib]
    lacet::write_atomic $library "library (x) {}\n"
    set report [file join $::scratchMedian report.json]
    lacet::write_atomic $report [string map [list HASH $inputHash VALUE $value] \
        {{"verdict": "PASS", "inputs": {"build/lib/kit/tt.lib": "HASH"}, "checks": {"reference": {"status": "pass",
        "items": [{"name": "tt/plain", "status": "pass", "text": "9.0021 % (at most 25), the median of 7156 entries"}],
        "figures": {"kit_median_error_tt_plain_pct": {"value": VALUE}}}}}}]
    return [list $report $library]
}

set scratchMedian [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lacet-median-[pid]]
file mkdir $scratchMedian

test report-11.1 {the median of signoff's reference item run on this library} -body {
    lassign [median_case [exec sha256sum << "library (x) {}\n" | cut -d " " -f 1]] report library
    set median [lacet::report::kit_median $report $library]
    list [dict get $median median] [dict get $median status]
} -result {9.0021 pass}

test report-11.2 {a signoff report run on another library fails} -body {
    lassign [median_case [string repeat 0 64]] report library
    lacet::report::kit_median $report $library
} -returnCodes error -match glob -result {*report.json: inputs: was run on another build/lib/kit/tt.lib; run make signoff-kit again}

test report-11.3 {a missing signoff report fails} -body {
    lacet::report::kit_median [file join $scratchMedian none.json] [file join $scratchMedian tt.lib]
} -returnCodes error -match glob -result {*none.json: file: missing; run make signoff-kit before the kit report}

test report-11.4 {a garbled median fails} -body {
    lassign [median_case [exec sha256sum << "library (x) {}\n" | cut -d " " -f 1] {"nine"}] report library
    lacet::report::kit_median $report $library
} -returnCodes error -match glob -result {*kit_median_error_tt_plain_pct: not a finite number*}

file delete -force $scratchMedian
cleanupTests
