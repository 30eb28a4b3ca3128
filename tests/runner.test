package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases runner]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-runner-[pid]]
set build [file join $scratch build]
set log [file join $build run w0 ngspice.log]

# Keep the caller's settings
foreach name {LACET_BUILD LACET_JOBS} {
    set saved($name) [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
}

proc restore {name} {
    if {[llength $::saved($name)]} {
        set ::env($name) [lindex $::saved($name) 0]
    } else {
        unset -nocomplain ::env($name)
    }
}

# Start every test on an empty build directory and one worker
proc fresh {} {
    file delete -force $::scratch
    file mkdir $::build
    set ::env(LACET_BUILD) $::build
    set ::env(LACET_JOBS) 1
}

proc clean {} {
    file delete -force $::scratch
    restore LACET_BUILD
    restore LACET_JOBS
}

proc case_text {name} {
    return [lacet::read_text [file join $::cases $name]]
}

proc case_deck {name args} {
    return [dict create name [file rootname $name] text [case_text $name] {*}$args]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Hash a text with the system tool, apart from the runner's own hashing
proc sha256sum {text} {
    set path [file join $::scratch hashed]
    file mkdir $::scratch
    write_file $path [encoding convertto utf-8 $text]
    set hash [lindex [exec sha256sum $path] 0]
    file delete $path
    return $hash
}

# List the files below a directory
proc files_below {directory} {
    set result {}
    foreach path [glob -nocomplain -directory $directory *] {
        lappend result $path
        if {[file isdirectory $path]} {
            lappend result {*}[files_below $path]
        }
    }
    return $result
}

proc entries {} {
    return [lsort [glob -nocomplain -tails -directory [file join $::build cache] *]]
}

# List cache entries and temporary files left in the build directory
proc leftovers {} {
    set result [entries]
    foreach path [files_below $::build] {
        if {[string match *.tmp* [file tail $path]]} {
            lappend result $path
        }
    }
    return $result
}

# Run decks that must fail, and give the message when nothing is left behind
proc run_failure {decks} {
    if {![catch {lacet::runner::run $decks} message]} {
        return "ran without error: $message"
    }
    set left [leftovers]
    if {[llength $left]} {
        return "left behind: $left"
    }
    return $message
}

set dividerHash [sha256sum [case_text divider.sp]]
set dividerResults [file join $build cache $dividerHash results.tsv]

puts "good deck and cache"

# The divider gives 1 V * 1k / (1k + 1k) = 0.5 V.
test runner-1.1 {a divider deck gives half the supply} -setup fresh -body {
    lacet::runner::run [list [case_deck divider.sp expect vb]]
} -cleanup clean -result {divider {vb 0.5}}

test runner-1.9 {a warning between two results leaves both result lines whole} -setup fresh -body {
    lacet::runner::run [list [case_deck warning_between.sp expect {first second}]]
} -cleanup clean -result {warning_between {first 0.5 second 1.0}}

test runner-1.2 {the cache entry is named by the deck hash and holds the run} -setup fresh -body {
    set text [case_text divider.sp]
    lacet::runner::run [list [dict create name divider text $text]]
    set entry [file join $build cache [sha256sum $text]]
    list [lsort [glob -tails -directory $entry *]] \
        [expr {[lacet::read_text [file join $entry deck.sp]] eq $text}] \
        [lacet::read_text [file join $entry results.tsv]] \
        [string is double -strict [string trim [lacet::read_text [file join $entry seconds]]]] \
        [string match "*lacet_vb = 5.000000000000e-01*" [lacet::read_text [file join $entry ngspice.log]]]
} -cleanup clean -result [list {deck.sp ngspice.log results.tsv seconds} 1 "vb\t0.5\n" 1 1]

# A cached run needs no worker, so the run directory must not come back.
test runner-1.3 {a second run of the same text is served from the cache} -setup {
    fresh
    lacet::runner::run [list [case_deck divider.sp]]
    file delete -force [file join $build run]
} -body {
    set results [lacet::runner::run [list [case_deck divider.sp expect vb]]]
    list $results [file exists [file join $build run]]
} -cleanup clean -output "\[1/1\] divider cached\n" -result {{divider {vb 0.5}} 0}

test runner-1.4 {a cached run reads its results from the entry} -setup {
    fresh
    lacet::runner::run [list [case_deck divider.sp]]
    write_file $dividerResults "vb\t0.25\n"
} -body {
    lacet::runner::run [list [case_deck divider.sp]]
} -cleanup clean -result {divider {vb 0.25}}

# Dividers of 1k over 3k and 1k over 9k give 0.75 V and 0.9 V.
test runner-1.5 {two workers run three decks} -setup {
    fresh
    set ::env(LACET_JOBS) 2
} -body {
    set text [case_text divider.sp]
    set decks [list [dict create name one text $text]]
    foreach {name value} {three 3k nine 9k} {
        lappend decks [dict create name $name expect vb \
            text [string map [list "1k over 1k" "1k over $value" "r2 b 0 1k" "r2 b 0 $value"] $text]]
    }
    set results [lacet::runner::run $decks]
    list [lsort [dict keys $results]] [dict get $results one vb] [dict get $results three vb] \
        [dict get $results nine vb] [llength [entries]] [file isdirectory [file join $build run w1]]
} -cleanup clean -result {{nine one three} 0.5 0.75 0.9 3 1}

test runner-1.6 {the same text under two names gives both names the same results} -setup fresh -body {
    set text [case_text divider.sp]
    set results [lacet::runner::run [list [dict create name first text $text] \
        [dict create name second text $text]]]
    list [dict get $results first] [dict get $results second] [entries]
} -cleanup clean -result [list {vb 0.5} {vb 0.5} $dividerHash]

test runner-1.7 {LACET_JOBS of 1 is the least that runs} -setup {
    fresh
    set ::env(LACET_JOBS) 1
} -body {
    lacet::runner::run [list [case_deck divider.sp]]
} -cleanup clean -result {divider {vb 0.5}}

puts "failing decks"

test runner-2.1 {an element with no model makes ngspice exit with an error} -setup fresh -body {
    run_failure [list [case_deck unknown_element.sp]]
} -cleanup clean -match glob -result "$log: unknown_element: ngspice exited with an error (*)"

test runner-2.2 {an include of a missing file makes ngspice exit with an error} -setup fresh -body {
    run_failure [list [case_deck missing_include.sp]]
} -cleanup clean -match glob -result "$log: missing_include: ngspice exited with an error (*)"

test runner-2.3 {a measurement that never crosses its level fails} -setup fresh -body {
    run_failure [list [case_deck meas_fails.sp expect t]]
} -cleanup clean -match glob -result "$log: meas_fails line *: ngspice reported: *"

test runner-2.5 {an ngspice error is quoted from its own line, not the last one} -setup fresh -body {
    run_failure [list [case_deck unknown_element.sp]]
} -cleanup clean -match regexp -result {ngspice exited with an error \([^)]*[Ee]rror}

test runner-2.4 {a result line with a word for its value fails} -setup fresh -body {
    run_failure [list [case_deck garbled_value.sp]]
} -cleanup clean -result "$log: garbled_value result x: not a finite number: 'not_a_number'"

test runner-2.5 {a result line with no equals sign fails} -setup fresh -body {
    run_failure [list [case_deck bad_line.sp]]
} -cleanup clean -match glob -result "$log: bad_line line *: unparsable result line: lacet_bad line"

test runner-2.6 {a NaN result fails} -setup fresh -body {
    run_failure [list [case_deck nan_result.sp]]
} -cleanup clean -match glob -result "$log: nan_result result n: not a finite number: '*nan'"

test runner-2.7 {a result printed twice fails} -setup fresh -body {
    run_failure [list [case_deck printed_twice.sp]]
} -cleanup clean -result "$log: printed_twice result vb: printed twice"

test runner-2.8 {an expected result that the deck does not print fails} -setup fresh -body {
    run_failure [list [case_deck divider.sp expect {vb vc}]]
} -cleanup clean -result "$log: divider result vc: missing from the output"

test runner-2.9 {a failing deck stops the run and leaves the good entries whole} -setup fresh -body {
    set caught [catch {lacet::runner::run [list [case_deck divider.sp] [case_deck bad_line.sp]]} message]
    list $caught [string match "$log: bad_line line *" $message] [entries] \
        [lacet::read_text $dividerResults]
} -cleanup clean -result [list 1 1 $dividerHash "vb\t0.5\n"]

test runner-2.10 {an expected result missing from a cache entry fails} -setup {
    fresh
    lacet::runner::run [list [case_deck divider.sp]]
} -body {
    list [catch {lacet::runner::run [list [case_deck divider.sp expect {vb vc}]]} message] $message
} -cleanup clean -result [list 1 "$dividerResults: divider result vc: missing from the output"]

# The second name asks for a result that the shared text never prints.
test runner-2.11 {an expected result of a repeated text is checked for each name} -setup fresh -body {
    set text [case_text divider.sp]
    run_failure [list [dict create name first text $text] \
        [dict create name second text $text expect {vb vc}]]
} -cleanup clean -match glob -result "*: second result vc: missing from the output"

puts "workers and the cache store"

test runner-3.1 {two stores of the same hash keep one whole entry} -setup fresh -body {
    set text [case_text divider.sp]
    set hash [sha256sum $text]
    set entry [lacet::runner::store $hash $text {vb 0.5} "first log\n" 0.25]
    set again [lacet::runner::store $hash $text {vb 0.5} "second log\n" 0.5]
    list [expr {$entry eq $again}] [lacet::runner::read_cache $hash] \
        [lacet::read_text [file join $entry ngspice.log]] \
        [lacet::read_text [file join $entry seconds]] \
        [expr {[lacet::read_text [file join $entry deck.sp]] eq $text}]
} -cleanup clean -result [list 1 {vb 0.5} "first log\n" "0.25\n" 1]

test runner-3.2 {two stores of the same hash leave no temporary directory} -setup fresh -body {
    set text [case_text divider.sp]
    set hash [sha256sum $text]
    lacet::runner::store $hash $text {vb 0.5} "first log\n" 0.25
    lacet::runner::store $hash $text {vb 0.5} "second log\n" 0.5
    list [entries] [lsort [glob -nocomplain -tails -directory [file join $build cache $hash] *]]
} -cleanup clean -result [list $dividerHash {deck.sp ngspice.log results.tsv seconds}]

puts "garbled cache entries"

test runner-4.1 {a cache line without a tab fails when read} -setup {
    fresh
    write_file $dividerResults [case_text garbled_line.tsv]
} -body {
    list [catch {lacet::runner::run [list [case_deck divider.sp]]} message] $message
} -cleanup clean -result [list 1 "$dividerResults: line 2: unparsable cache line: vb 0.25"]

test runner-4.2 {a cache line with a word for its value fails when read} -setup {
    fresh
    write_file $dividerResults [case_text garbled_value.tsv]
} -body {
    list [catch {lacet::runner::read_cache $dividerHash} message] $message
} -cleanup clean -result [list 1 "$dividerResults: line 1: not a finite number: 'abc'"]

puts "LACET_JOBS"

set number 0
foreach jobs {0 -1 abc} {
    incr number
    test runner-5.$number "LACET_JOBS of '$jobs' fails" -setup {
        fresh
        set ::env(LACET_JOBS) $jobs
    } -body {
        set caught [catch {lacet::runner::run [list [case_deck divider.sp]]} message]
        list $caught $message [llength [leftovers]] [file exists [file join $build run]]
    } -cleanup clean -result [list 1 "LACET_JOBS: value: must be a positive integer, not '$jobs'" 0 0]
}

puts "deck headers"

test runner-6.1 {a filled template carries the title, version and loaded file hash} -setup {
    fresh
    set models [file join $scratch models.lib]
    write_file $models [case_text models.lib]
} -body {
    set lines [split [lacet::runner::deck load.sp "load check" [dict create MODELS $models] [list $models]] \n]
    list [lindex $lines 0] [string match {\* ngspice-* : *} [lindex $lines 1]] [lindex $lines 2] [lindex $lines 3]
} -cleanup clean -result [list "* load check" 1 \
    "* sha256 [sha256sum [case_text models.lib]] [file join [file normalize $scratch] models.lib]" \
    ".lib \"[file join $scratch models.lib]\" tt"]

test runner-6.2 {a loaded file changed after a run changes the header and the deck hash} -setup {
    fresh
    set models [file join $scratch models.lib]
    write_file $models [case_text models.lib]
} -body {
    set substitutions [dict create MODELS $models]
    set before [lacet::runner::deck load.sp "load check" $substitutions [list $models]]
    write_file $models [string map {corner_factor=1 corner_factor=2} [case_text models.lib]]
    set after [lacet::runner::deck load.sp "load check" $substitutions [list $models]]
    list [expr {[lindex [split $before \n] 2] ne [lindex [split $after \n] 2]}] \
        [expr {[lacet::runner::hash $before] ne [lacet::runner::hash $after]}] \
        [expr {[lrange [split $before \n] 3 end] eq [lrange [split $after \n] 3 end]}]
} -cleanup clean -result {1 1 1}

test runner-6.3 {a template field without a value fails} -body {
    lacet::runner::deck load.sp "load check" {} {}
} -returnCodes error -result "[file join [lacet::root] decks load.sp]: MODELS: template field has no value"

test runner-6.4 {a loaded file that is missing fails} -setup fresh -body {
    set models [file join $scratch missing.lib]
    lacet::runner::deck load.sp "load check" [dict create MODELS $models] [list $models]
} -cleanup clean -returnCodes error -result "$scratch/missing.lib: file: cannot be read for hashing"

clean
cleanupTests
