package require tcltest 2
namespace import ::tcltest::*
package require lacet

# The fault rows name the first DEVICE whose flavour keeps the term, so the
# tests fix which flavours keep which terms
set savedKept $lacet::fit::kept
set lacet::fit::kept {default {} nfet_01v8 {clm dibl_vds depletion series} pfet_01v8_hvt {clm dibl_vds depletion series} nfet_g5v0d10v5 {clm}}

proc entry {name flavour l worst} {
    dict create device [dict create name $name flavour $flavour l $l] \
        held_out [dict create worst_pct $worst]
}

proc rows {text} {
    regexp -all -inline {name = "[^"]+"} $text
}

puts "device rows"

test devreport-toml-1 {a held-out row stands only for a device within its limit} -body {
    set text [lacet::report::devices_toml [list [entry long_pass nfet_01v8 4 4.99] \
        [entry long_miss nfet_01v8 4 5.01] [entry short_pass nfet_01v8 0.15 9.99] \
        [entry short_miss nfet_01v8 0.15 10.01]]]
    lsearch -all -inline [rows $text] *held_out*
} -result {{name = "long_pass_held_out"} {name = "short_pass_held_out"}}

test devreport-toml-2 {symmetry and treetop rows stand for every device} -body {
    set text [lacet::report::devices_toml [list [entry long_miss nfet_01v8 4 5.01] [entry high_pass nfet_g5v0d10v5 0.5 9.0]]]
    list [llength [lsearch -all [rows $text] *long_miss_*]] [llength [lsearch -all [rows $text] *high_pass_*]]
} -result {9 10}

test devreport-toml-3 {the evaluator faults of the Tcl, C++ and Verilog-A copies are listed} -body {
    set text [lacet::report::devices_toml [list [entry long_pass nfet_01v8 4 1.0]]]
    regexp -all -inline {\[\[fault\]\]\nname = "[a-z_]+"} $text
} -result {{[[fault]]
name = "sigma_sign"} {[[fault]]
name = "qa_term_dropped"} {[[fault]]
name = "n_forced_to_one"} {[[fault]]
name = "partition_coefficient"} {[[fault]]
name = "plain_abs"} {[[fault]]
name = "series_drain_only"} {[[fault]]
name = "dibl_plain_vds"} {[[fault]]
name = "sigma_sign_fast"} {[[fault]]
name = "sigma_sign_va"} {[[fault]]
name = "qa_term_dropped_va"} {[[fault]]
name = "plain_abs_va"} {[[fault]]
name = "n_forced_to_one_va"} {[[fault]]
name = "charge_partition_va"} {[[fault]]
name = "source_junction_va"}}

test devreport-toml-9 {the two faults of the short-channel terms fail the oddness and continuity rows of a DEVICE that keeps the term} -body {
    set kept $lacet::fit::kept
    try {
        set lacet::fit::kept {default {} nfet_01v8 {clm series} nfet_01v8_lvt {dibl_vds}}
        set text [lacet::report::devices_toml [list [entry long_pass nfet_01v8 4 1.0] [entry lvt_pass nfet_01v8_lvt 0.15 1.0]]]
    } finally {
        set lacet::fit::kept $kept
    }
    regexp -all -inline {name = "(?:series_drain_only|dibl_plain_vds)"\npatch = "[^"]+"\nfails = "[^"]+"} $text
} -result {{name = "series_drain_only"
patch = "tests/faults/series_drain_only.patch"
fails = "spec:long_pass_oddness"} {name = "dibl_plain_vds"
patch = "tests/faults/dibl_plain_vds.patch"
fails = "spec:lvt_pass_continuity_min"}}

test devreport-toml-10 {a term that no DEVICE keeps leaves its fault nothing to change, and fails} -body {
    lacet::report::devices_toml [list [entry high_pass nfet_g5v0d10v5 0.5 9.0]]
} -returnCodes error -match glob -result {devices: series_drain_only: no DEVICE keeps the series term*}

test devreport-toml-5 {the Verilog-A faults are compiled again and fail the current agreement row} -body {
    set text [lacet::report::devices_toml [list [entry long_pass nfet_01v8 4 1.0]]]
    regexp -all -inline {name = "plain_abs_va"\npatch = "[^"]+"\nbuild = "[^"]+"\nfails = "[^"]+"} $text
} -result {{name = "plain_abs_va"
patch = "tests/faults/plain_abs_va.patch"
build = "make osdi"
fails = "spec:long_pass_va_current"}}

test devreport-toml-6 {the Verilog-A charge fault fails the charge agreement row} -body {
    set text [lacet::report::devices_toml [list [entry long_pass nfet_01v8 4 1.0]]]
    regexp -all -inline {name = "charge_partition_va"\npatch = "[^"]+"\nbuild = "[^"]+"\nfails = "[^"]+"} $text
} -result {{name = "charge_partition_va"
patch = "tests/faults/charge_partition_va.patch"
build = "make osdi"
fails = "spec:long_pass_va_charge"}}

test devreport-toml-4 {the set rows of the locked limits file are not repeated} -body {
    set text [lacet::report::devices_toml [list [entry long_pass nfet_01v8 4 4.99] [entry high_pass nfet_g5v0d10v5 0.5 9.0]]]
    llength [lsearch -all [rows $text] {name = "set_*}]
} -result 0

test devreport-toml-8 {a passing DEVICE whose held-out row is locked gets no row of its own} -body {
    set text [lacet::report::devices_toml [list [entry pfet_01v8_hvt_l0p15_w1_t27 pfet_01v8_hvt 0.15 7.6] \
        [entry pfet_01v8_hvt_l0p15_w1_t26 pfet_01v8_hvt 0.15 7.6]]]
    lsearch -all -inline [rows $text] *held_out*
} -result {{name = "pfet_01v8_hvt_l0p15_w1_t26_held_out"}}

test devreport-locked-1 {the locked rows are read by name} -setup {
    set path [makeFile "kind = \"models\"\n\n\[\[spec\]\]\nname = \"set_oddness\"\nmax = 1e-9\n\n\[\[spec\]\]\n  name = \"b_held_out\"\n" locked.toml]
} -body {
    lacet::report::locked_rows $path
} -cleanup {
    removeFile locked.toml
} -result {set_oddness b_held_out}

test devreport-locked-2 {a garbled row name fails with its line} -setup {
    set path [makeFile "\[\[spec\]\]\nname = set_oddness\n" garbled.toml]
} -body {
    lacet::report::locked_rows $path
} -cleanup {
    removeFile garbled.toml
} -returnCodes error -match glob -result {*line 2*quoted string*}

test devreport-locked-3 {a missing limits file fails} -body {
    lacet::report::locked_rows [file join [temporaryDirectory] nofile.toml]
} -returnCodes error -match glob -result {*nofile.toml*cannot be read*}

test devreport-toml-7 {the committed datasheet and model library samples are held to the built ones} -body {
    set text [lacet::report::devices_toml [list [entry long_pass nfet_01v8 4 1.0]]]
    regexp -all -inline {\[\[rebuilt\]\]\ncommitted = "[^"]+"\nbuilt = "[^"]+"} $text
} -result {{[[rebuilt]]
committed = "views/datasheets/nfet_01v8.svg"
built = "build/datasheets/nfet_01v8.svg"} {[[rebuilt]]
committed = "views/sky130_acm_tt.spice"
built = "build/models/sky130_acm_tt.spice"}}

puts "worst over the set"

proc summary {name args} {
    dict merge [dict create name $name oddness 1e-12 continuity_min 4.0 continuity_max 4.0 \
        treetop_rising 6 treetop_peak_mphit 0.9 treetop_edges 0 va_current 1e-14 va_charge 1e-8 \
        series_residual 1e-12] $args
}

set number 0
foreach {figure worse better} {
    oddness            3e-10 2e-12
    continuity_min     3.2   4.1
    continuity_max     4.6   4.1
    treetop_rising     5     7
    treetop_peak_mphit 0.95  0.91
    treetop_edges      2     1
    va_current         1.01e-6 2e-14
    va_charge          1.01e-4 2e-8
    series_residual    1.01e-6 3e-12
} {
    incr number
    test devreport-set-1.$number "set_$figure takes $worse over $better in either order" -body {
        set first [lacet::devbench::set_worst [list [summary a $figure $worse] [summary b $figure $better]]]
        set second [lacet::devbench::set_worst [list [summary a $figure $better] [summary b $figure $worse]]]
        list [dict get $first $figure] [dict get $second $figure]
    } -result [list $worse $worse]
}

test devreport-set-2 {a device without a figure fails by name} -body {
    lacet::devbench::set_worst [list [summary a] [dict remove [summary late_device] treetop_edges]]
} -returnCodes error -match glob -result {late_device: treetop_edges: *}

test devreport-set-3 {a garbled figure fails by name} -body {
    lacet::devbench::set_worst [list [summary garbled_device continuity_min 3.x] [summary b]]
} -returnCodes error -result {garbled_device: continuity_min: not a finite number: '3.x'}

test devreport-set-4 {an empty figure fails by name} -body {
    lacet::devbench::set_worst [list [summary a] [summary empty_device oddness {}]]
} -returnCodes error -result {empty_device: oddness: not a finite number: ''}

test devreport-set-5 {an empty device set has no worst} -body {
    lacet::devbench::set_worst {}
} -returnCodes error -match glob -result {devices: set: *}

test devreport-set-6 {a bench on an empty build fails by device and prints nothing} -setup {
    set empty [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] devreport_build_[pid]]
    file mkdir $empty
    set saved [array get ::env LACET_BUILD]
    set ::env(LACET_BUILD) $empty
} -body {
    lacet::devbench::print
} -cleanup {
    unset ::env(LACET_BUILD)
    array set ::env $saved
    file delete -force $empty
} -returnCodes error -match glob -result {*_l*_w*_t*: figures: cannot be computed: *} -output {}

puts "treetop steps"

test devreport-rising-1 {rising steps are counted in either order of a fall} -body {
    set early [lmap value {30 29 32 33 34 35} {dict create peak $value}]
    set late [lmap value {30 31 32 33 34 33.5} {dict create peak $value}]
    set flat [lmap value {30 30 30 30 30 30} {dict create peak $value}]
    lmap peaks [list $early $late $flat] {lacet::devbench::rising $peaks}
} -result {4 4 0}

test devreport-stages-1 {the stage text names the fit's own counts and follows a change to them} -body {
    set text [lacet::report::stage_text]
    set saved $lacet::fit::passes
    set lacet::fit::passes 7
    set changed [lacet::report::stage_text]
    set lacet::fit::passes $saved
    list [string match "*after $saved passes (count)*" $text] [string match "*after 7 passes (count)*" $changed] \
        [string match "*[join $lacet::fit::powers {, }]*" $text]
} -result {1 1 1}

puts "series residual"

set everyTerm [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.8 theta 0.4 ideality 1.2 ve 0.3 eta 2.0 sigmad 0.03 kd 0.5 rs 300.0 phit 0.0258}]
set biases {{1.8 1.8 0.0} {1.8 0.05 0.0} {0.6 0.9 0.1} {1.2 0.4 0.4}}

test devreport-series-1 {the residual row stays below its bound at R_S within its bound, and fails past it} -body {
    set far [lacet::acm::pack [dict replace [lacet::acm::unpack $everyTerm] rs 2000.0]]
    list [expr {[lacet::devbench::series_residual $everyTerm $biases] < 1e-6}] \
        [expr {[lacet::devbench::series_residual $far $biases] > 1e-6}]
} -result {1 1}

test devreport-series-2 {the residual is the worst over the biases, in either order} -body {
    set far [lacet::acm::pack [dict replace [lacet::acm::unpack $everyTerm] rs 2000.0]]
    set forward [lacet::devbench::series_residual $far $biases]
    set backward [lacet::devbench::series_residual $far [lreverse $biases]]
    list [expr {$forward == $backward}] [expr {$forward == [lacet::acm::residual $far 1.8 0.05 0.0]}]
} -result {1 1}

test devreport-series-3 {no bias to take the residual over fails} -body {
    lacet::devbench::series_residual $everyTerm {}
} -returnCodes error -match glob -result {*no sweep bias*}

set lacet::fit::kept $savedKept
cleanupTests
