package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases runner]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-runner-[pid]]
set build [file join $scratch build]
set log [file join $build run [pid] w0 ngspice.log]

# Keep the caller's settings
foreach name {LACET_BUILD LACET_JOBS PATH} {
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
    restore PATH
}

# Put a stand-in script first on the PATH under the name ngspice
proc stand_in {script} {
    set bin [file join $::scratch bin]
    file mkdir $bin
    file copy -force [file join $::cases $script] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) "$bin:$::env(PATH)"
}

# Make a whole cache entry by hand, with every checksum right
proc plant_entry {text results {log ""}} {
    set hash [sha256sum $text]
    if {$log eq ""} {
        set log "Circuit: [lacet::runner::title $hash]\n"
        foreach line [split [string trim $results] \n] {
            lassign [split $line \t] key value
            append log "lacet_$key = $value\n"
        }
    }
    set entry [file join $::build cache $hash]
    write_file [file join $entry deck.sp] $text
    write_file [file join $entry ngspice.log] $log
    write_file [file join $entry results.tsv] $results
    write_file [file join $entry seconds] "0.5\n"
    set sums ""
    foreach name {deck.sp ngspice.log results.tsv seconds} {
        append sums "[lindex [exec sha256sum [file join $entry $name]] 0]  $name\n"
    }
    write_file [file join $entry sha256] $sums
    return $entry
}

set realNgspice [auto_execok ngspice]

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
} -cleanup clean -result [list {deck.sp ngspice.log results.tsv seconds sha256} 1 "vb\t0.5\n" 1 1]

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
    plant_entry [case_text divider.sp] "vb\t0.25\n"
} -body {
    lacet::runner::run [list [case_deck divider.sp]]
} -cleanup clean -result {divider {vb 0.25}}

test runner-1.9 {a stored value that its log now parses differently fails} -setup {
    fresh
    set entry [plant_entry [case_text divider.sp] "vb\t0.25\n" \
        "Circuit: [lacet::runner::title [sha256sum [case_text divider.sp]]]\nlacet_vb = 0.3\n"]
} -body {
    lacet::runner::run [list [case_deck divider.sp]]
} -cleanup clean -returnCodes error -match glob -result {*results.tsv: vb: stored as 0.25, its log now parses as 0.3}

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
        [dict get $results nine vb] [llength [entries]] [file exists [file join $build run [pid]]]
} -cleanup clean -result {{nine one three} 0.5 0.75 0.9 3 0}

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
} -cleanup clean -match glob -result "$log: unknown_element: ngspice exited with status 1 (*)"

test runner-2.2 {an include of a missing file makes ngspice exit with an error} -setup fresh -body {
    run_failure [list [case_deck missing_include.sp]]
} -cleanup clean -match glob -result "$log: missing_include: ngspice exited with status 1 (*)"

test runner-2.3 {a measurement that never crosses its level fails} -setup fresh -body {
    run_failure [list [case_deck meas_fails.sp expect t]]
} -cleanup clean -match glob -result "$log: meas_fails line *: ngspice reported: *"

test runner-2.17 {an ngspice error is quoted from its own line, not the last one} -setup fresh -body {
    run_failure [list [case_deck unknown_element.sp]]
} -cleanup clean -match regexp -result {ngspice exited with status 1 \([^)]*[Ee]rror}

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

test runner-2.12 {an alter of a source that the deck does not hold fails and caches nothing} -setup fresh -body {
    run_failure [list [case_deck alter_fails.sp expect vb]]
} -cleanup clean -match glob \
    -result "$log: alter_fails line *: ngspice reported: Error: no such device or model name vnone"

test runner-2.13 {a result past the largest double fails} -setup fresh -body {
    run_failure [list [case_deck overflow.sp]]
} -cleanup clean -result "$log: overflow result x: not a finite number: '1e999'"

test runner-2.14 {a hexadecimal result fails} -setup fresh -body {
    run_failure [list [case_deck hexadecimal.sp]]
} -cleanup clean -result "$log: hexadecimal result x: not a finite number: '0x10'"

test runner-2.15 {an ngspice killed by a signal is named with its signal} -setup {
    fresh
    stand_in killed.sh
} -body {
    run_failure [list [case_deck divider.sp]]
} -cleanup clean -result "$log: divider: ngspice was killed by SIGKILL"

# The stand-in runs the 1k over 3k divider whatever deck it is given.
test runner-2.16 {a log that does not name the deck hash fails and caches nothing} -setup {
    fresh
    stand_in other_deck.sh
    set ::env(LACET_REAL_NGSPICE) $realNgspice
    set ::env(LACET_OTHER_DECK) [file join $scratch other.sp]
    write_file $::env(LACET_OTHER_DECK) [string map {"r2 b 0 1k" "r2 b 0 3k"} [case_text divider.sp]]
} -body {
    run_failure [list [case_deck divider.sp expect vb]]
} -cleanup {
    unset -nocomplain ::env(LACET_REAL_NGSPICE) ::env(LACET_OTHER_DECK)
    clean
} -result "$log: divider: the log does not name the deck hash $dividerHash"

puts "workers and the cache store"

test runner-3.1 {two stores of the same hash keep one whole entry} -setup fresh -body {
    set text [case_text divider.sp]
    set hash [sha256sum $text]
    set first "Circuit: [lacet::runner::title $hash]\nfirst\nlacet_vb = 0.5\n"
    set entry [lacet::runner::store $hash $text {vb 0.5} $first 0.25]
    set again [lacet::runner::store $hash $text {vb 0.5} "Circuit: [lacet::runner::title $hash]\nsecond\nlacet_vb = 0.5\n" 0.5]
    list [expr {$entry eq $again}] [lacet::runner::read_cache $hash] \
        [expr {[lacet::read_text [file join $entry ngspice.log]] eq $first}] \
        [lacet::read_text [file join $entry seconds]] \
        [expr {[lacet::read_text [file join $entry deck.sp]] eq $text}]
} -cleanup clean -result [list 1 {vb 0.5} 1 "0.25\n" 1]

test runner-3.2 {two stores of the same hash leave no temporary directory} -setup fresh -body {
    set text [case_text divider.sp]
    set hash [sha256sum $text]
    lacet::runner::store $hash $text {vb 0.5} "first log\n" 0.25
    lacet::runner::store $hash $text {vb 0.5} "second log\n" 0.5
    list [entries] [lsort [glob -nocomplain -tails -directory [file join $build cache $hash] *]]
} -cleanup clean -result [list $dividerHash {deck.sp ngspice.log results.tsv seconds sha256}]

puts "garbled cache entries"

test runner-4.1 {a cache line without a tab fails when read} -setup {
    fresh
    plant_entry [case_text divider.sp] [case_text garbled_line.tsv]
} -body {
    list [catch {lacet::runner::run [list [case_deck divider.sp]]} message] $message
} -cleanup clean -result [list 1 "$dividerResults: line 2: unparsable cache line: vb 0.25"]

test runner-4.2 {a cache line with a word for its value fails when read} -setup {
    fresh
    plant_entry [case_text divider.sp] [case_text garbled_value.tsv]
} -body {
    list [catch {lacet::runner::read_cache $dividerHash} message] $message
} -cleanup clean -result [list 1 "$dividerResults: line 1: not a finite number: 'abc'"]

# Edit a file of a stored entry and try to run its deck again
proc edited_entry {file change} {
    lacet::runner::run [list [case_deck divider.sp]]
    set path [file join $::build cache $::dividerHash $file]
    write_file $path [apply [list text $change] [lacet::read_text $path]]
    file delete -force [file join $::build run]
    set caught [catch {lacet::runner::run [list [case_deck divider.sp expect vb]]} message]
    list $caught $message [file exists [file join $::build run]] [entries]
}

set entry [file join $build cache $dividerHash]
set number 2
foreach {title file change message} {
    {a result cut by four characters} results.tsv {string range $text 0 end-5}
        {results.tsv: differs from its checksum}
    {an edited value} results.tsv {string map {0.5 0.6} $text}
        {results.tsv: differs from its checksum}
    {an edited log} ngspice.log {string map {lacet_vb lacet_vc} $text}
        {ngspice.log: differs from its checksum}
    {an edited deck} deck.sp {string map {1k 2k} $text}
        {deck.sp: differs from its checksum}
    {a run time cut off} seconds {string range $text 0 0}
        {seconds: differs from its checksum}
    {a checksum line cut short} sha256 {string range $text 0 end-3}
        {sha256: line 4: unparsable checksum line: *  secon}
    {a checksum line missing} sha256 {join [lrange [split $text \n] 1 end] \n}
        {deck.sp: has no checksum}
    {a checksum line repeated} sha256 {string cat $text [lindex [split $text \n] 0] \n}
        {sha256: line 5: unparsable checksum line: *  deck.sp}
} {
    incr number
    test runner-4.$number "an entry with $title fails naming it and is not run again" -setup fresh -body {
        edited_entry $file $change
    } -cleanup clean -match glob -result [list 1 "$entry*$message" 0 $dividerHash]
}

test runner-4.11 {an entry without its checksum file fails and is not run again} -setup fresh -body {
    edited_entry sha256 {return}
    file delete [file join $entry sha256]
    list [catch {lacet::runner::run [list [case_deck divider.sp]]} message] $message [entries]
} -cleanup clean -result [list 1 "$entry/sha256: file: cannot be read" $dividerHash]

test runner-4.12 {an entry whose deck hashes to another name fails} -setup fresh -body {
    set text [case_text divider.sp]
    set other [plant_entry [string map {1k 2k} $text] "vb\t0.5\n"]
    file rename [file join $build cache [file tail $other]] $entry
    list [catch {lacet::runner::run [list [case_deck divider.sp]]} message] $message
} -cleanup clean -result [list 1 "$entry: deck.sp: does not hash to the entry name"]

test runner-4.13 {an entry whose log names another deck fails} -setup fresh -body {
    plant_entry [case_text divider.sp] "vb\t0.5\n" "Circuit: [lacet::runner::title [string repeat 0 64]]\n"
    list [catch {lacet::runner::run [list [case_deck divider.sp]]} message] $message
} -cleanup clean -result [list 1 "$entry: ngspice.log: does not name the deck hash"]

puts "run folders and write failures"

test runner-7.1 {a failed run keeps its log in the folder of its own process} -setup fresh -body {
    run_failure [list [case_deck bad_line.sp]]
    list [file exists $log] [glob -tails -directory [file join $build run] *]
} -cleanup clean -result [list 1 [pid]]

# Each process runs one divider with an ngspice that waits 2 s first, so the
# two runs overlap; in a shared run folder one would run the other's deck.
test runner-7.2 {two processes running different decks in one build folder each cache their own} -setup {
    fresh
    stand_in slowed.sh
    set ::env(LACET_REAL_NGSPICE) $realNgspice
    set ::env(TCLLIBPATH) [list [file join [lacet::root] lib]]
    write_file [file join $scratch three.sp] [string map {"r2 b 0 1k" "r2 b 0 3k"} [case_text divider.sp]]
} -body {
    set script [file join $cases two_process.tcl]
    set first [open [list | [info nameofexecutable] $script one [file join $cases divider.sp] 2>@1] r]
    set second [open [list | [info nameofexecutable] $script three [file join $scratch three.sp] 2>@1] r]
    set outputs [list [string trim [read $first]] [string trim [read $second]]]
    close $first
    close $second
    set threeHash [sha256sum [lacet::read_text [file join $scratch three.sp]]]
    list [lindex [split [lindex $outputs 0] \n] end] [lindex [split [lindex $outputs 1] \n] end] \
        [lacet::runner::read_cache $dividerHash] [lacet::runner::read_cache $threeHash] \
        [glob -nocomplain -tails -directory [file join $build run] *]
} -cleanup {
    unset -nocomplain ::env(LACET_REAL_NGSPICE) ::env(TCLLIBPATH)
    clean
} -result {{one {vb 0.5}} {three {vb 0.75}} {vb 0.5} {vb 0.75} {}}

# A write to /dev/full fails with no space left, as on a full disk.
test runner-8.1 {a full disk while the log is collected fails at once naming the log} -setup {
    fresh
    set folder [file join $build run [pid] w0]
    file mkdir $folder
    file link -symbolic [file join $folder ngspice.log.tmp[pid]] /dev/full
} -body {
    run_failure [list [case_deck divider.sp]]
} -cleanup clean -result "$log: write: cannot be written: no space left on device"

test runner-8.2 {a full disk while an entry is stored fails naming the file and leaves no temporary folder} -setup {
    fresh
    set temporary [file join $build cache $dividerHash.tmp[pid]]
    file mkdir $temporary
    file link -symbolic [file join $temporary results.tsv.tmp[pid]] /dev/full
} -body {
    run_failure [list [case_deck divider.sp]]
} -cleanup clean -result "$build/cache/$dividerHash.tmp[pid]/results.tsv: write: cannot be written: no space left on device"

test runner-8.3 {a failing deck in one worker stops the other worker's run} -setup {
    fresh
    set ::env(LACET_JOBS) 2
    stand_in slowed.sh
    set ::env(LACET_REAL_NGSPICE) $realNgspice
} -body {
    set text [case_text divider.sp]
    set slow [string map {"op" "tran 1n 20m"} $text]
    set caught [catch {lacet::runner::run [list [case_deck bad_line.sp] [dict create name slow text $slow]]} message]
    list $caught [string match "*bad_line line *" $message] [entries]
} -cleanup {
    unset -nocomplain ::env(LACET_REAL_NGSPICE)
    clean
} -result {1 1 {}}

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
    list [lindex $lines 0] [string match {\* ngspice-* : *} [lindex $lines 1]] [lindex $lines 2] [lindex $lines 3] \
        [lindex $lines 4] [lindex $lines 5]
} -cleanup clean -result [list "* load check" 1 "* ngspice -b, .spiceinit: set num_threads=1; set ngbehavior=hsa" \
    "* sha256 [sha256sum [case_text models.lib]] [file join [file normalize $scratch] models.lib]" \
    "* the tt section of the kit library" [file join $scratch models.lib]]

test runner-6.5 {a copy of the project in another folder finds the same entries} -body {
    set kept [list $::lacet::root [expr {[info exists ::env(LACET_BUILD)] ? $::env(LACET_BUILD) : ""}]]
    try {
        set hashes {}
        foreach top {/work/one /tmp/copy/two} {
            set ::lacet::root $top
            set ::env(LACET_BUILD) $top/build
            lappend hashes [lacet::runner::hash ".include \"$top/build/netlists/a.spice\"\n* $top/decks"]
        }
        set ::env(LACET_BUILD) /elsewhere/build
        lappend hashes [lacet::runner::hash ".include \"/elsewhere/build/netlists/a.spice\"\n* /tmp/copy/two/decks"]
        lappend hashes [lacet::runner::hash ".include \"/elsewhere/build/netlists/b.spice\"\n* /tmp/copy/two/decks"]
        list [expr {[lindex $hashes 0] eq [lindex $hashes 1]}] [expr {[lindex $hashes 1] eq [lindex $hashes 2]}] \
            [expr {[lindex $hashes 2] eq [lindex $hashes 3]}] [lacet::runner::local "{build}/netlists/a.spice {root}"]
    } finally {
        set ::lacet::root [lindex $kept 0]
        if {[lindex $kept 1] eq ""} { unset -nocomplain ::env(LACET_BUILD) } else { set ::env(LACET_BUILD) [lindex $kept 1] }
    }
} -result {1 1 0 {/elsewhere/build/netlists/a.spice /tmp/copy/two}}

test runner-6.2 {a loaded file changed after a run changes the header and the deck hash} -setup {
    fresh
    set models [file join $scratch models.lib]
    write_file $models [case_text models.lib]
} -body {
    set substitutions [dict create MODELS $models]
    set before [lacet::runner::deck load.sp "load check" $substitutions [list $models]]
    write_file $models [string map {corner_factor=1 corner_factor=2} [case_text models.lib]]
    set after [lacet::runner::deck load.sp "load check" $substitutions [list $models]]
    list [expr {[lindex [split $before \n] 3] ne [lindex [split $after \n] 3]}] \
        [expr {[lacet::runner::hash $before] ne [lacet::runner::hash $after]}] \
        [expr {[lrange [split $before \n] 4 end] eq [lrange [split $after \n] 4 end]}]
} -cleanup clean -result {1 1 1}

test runner-6.6 {a deck that already holds a path token fails} -body {
    lacet::runner::deck load.sp "load check" [dict create MODELS "* {build}/x"] {}
} -returnCodes error -result "[file join [lacet::root] decks load.sp]: token: the deck holds the runner's own path token {build}"

test runner-6.7 {a build folder reached through a link hashes as the folder itself} -setup {
    fresh
    file mkdir [file join $scratch real]
    file link -symbolic [file join $scratch linked] [file join $scratch real]
} -body {
    set kept [expr {[info exists ::env(LACET_BUILD)] ? $::env(LACET_BUILD) : ""}]
    try {
        set ::env(LACET_BUILD) [file join $scratch linked]
        list [lacet::runner::portable "[file join $scratch linked netlists a.spice] [file join $scratch real netlists a.spice]"]
    } finally {
        if {$kept eq ""} { unset -nocomplain ::env(LACET_BUILD) } else { set ::env(LACET_BUILD) $kept }
    }
} -cleanup clean -result {{{build}/netlists/a.spice {build}/netlists/a.spice}}

test runner-6.3 {a template field without a value fails} -body {
    lacet::runner::deck load.sp "load check" {} {}
} -returnCodes error -result "[file join [lacet::root] decks load.sp]: MODELS: template field has no value"

test runner-6.4 {a loaded file that is missing fails} -setup fresh -body {
    set models [file join $scratch missing.lib]
    lacet::runner::deck load.sp "load check" [dict create MODELS $models] [list $models]
} -cleanup clean -returnCodes error -result "$scratch/missing.lib: file: cannot be read for hashing"

# Fields of the cost deck with a pre_osdi line of some path
proc cost_fields {osdi} {
    dict create MODEL "ACM on OSDI" LOAD "" DEVICES "" POINTS 1 TRAN "" PRELOAD "pre_osdi $osdi"
}

test runner-6.8 {a deck that loads an OSDI device it does not list among its loaded files fails} -body {
    lacet::runner::deck cost.sp "cost" [cost_fields /nowhere/acm.osdi] {}
} -returnCodes error -result "[file join [lacet::root] decks cost.sp]: pre_osdi: the deck loads an OSDI device\
that is not among its hashed files"

test runner-6.9 {an unquoted OSDI path in a folder with a space fails before any run, naming the folder} -setup {
    fresh
    set folder [file join $scratch "with space"]
    file mkdir $folder
    close [open [file join $folder acm.osdi] w]
} -body {
    set osdi [file join $folder acm.osdi]
    lacet::runner::deck cost.sp "cost" [cost_fields $osdi] [list $osdi]
} -cleanup clean -returnCodes error -result "$scratch/with space: folder: holds a space, and the pre_osdi line of\
[file join [lacet::root] decks cost.sp] does not quote the path, move the project"

test runner-6.10 {a deck that loads an OSDI device carries the hash of its Verilog-A source} -setup {
    fresh
    set osdi [file join $build osdi acm.osdi]
    write_file $osdi "a device"
    set va [file join [lacet::root] veriloga acm.va]
    write_file $osdi.sha256 "[lindex [exec sha256sum $va] 0]  veriloga/acm.va\n[sha256sum "a device"]  build/osdi/acm.osdi\n"
} -body {
    set lines [split [lacet::runner::deck cost.sp "cost" [cost_fields $osdi] [list $osdi]] \n]
    lrange $lines 3 4
} -cleanup clean -result [list "* sha256 [sha256sum "a device"] [file normalize [file join $build osdi acm.osdi]]" \
    "* sha256 [lindex [exec sha256sum [file join [lacet::root] veriloga acm.va]] 0] [file join [lacet::root] veriloga acm.va]"]

clean
cleanupTests
