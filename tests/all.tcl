#!/usr/bin/env tclsh
# Unit test runner

set here [file dirname [file normalize [info script]]]
set ::env(TCLLIBPATH) [list [file join [file dirname $here] lib]]

# Read the listed misses, one test name a line with its reason
set misses [dict create]
set missFile [file join $here misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

# Run each file in its own interpreter and read its tally
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set passed 0
set failed 0
set skipped 0
set failedNames {}
# Find every test file in the tree, so a file that moves stays in the count
proc test_files {folder pattern} {
    set files [glob -nocomplain -directory $folder -types f $pattern.test]
    foreach child [glob -nocomplain -directory $folder -types d *] {
        lappend files {*}[test_files $child $pattern]
    }
    return $files
}
set files [lsort [test_files $here $pattern]]
if {![llength $files]} {
    puts "no test file matches '$pattern'"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    set name [string range $file [string length $here/] end]
    puts "== $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        puts "$name: no tally, counted as one failure"
        lappend failedNames $name
        incr failed
        continue
    }
    incr passed $p
    incr skipped $s
    incr failed $f
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failedNames $test
    }
    if {$f > 0 && [regexp -all -line {^==== \S+ FAILED$} $output] != $f} {
        puts "$name: failure count and failure lines disagree"
        lappend failedNames $name
        incr failed
    }
}

# Listed misses fail without failing the run
set listed 0
foreach test $failedNames {
    if {[dict exists $misses $test]} {
        puts "listed miss: $test ([dict get $misses $test])"
        incr listed
    } else {
        puts "failed: $test"
    }
}
if {$pattern eq "*"} {
    foreach test [dict keys $misses] {
        if {$test ni $failedNames} {
            puts "listed miss now passes, remove it from tests/misses.txt: $test"
            incr failed
        }
    }
}
set failed [expr {$failed - $listed}]
puts "test files run: [llength $files]"
puts "listed misses: $listed, skipped: $skipped"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
