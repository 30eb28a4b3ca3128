package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-bench-[pid]]
set build [file join $scratch build]
set figures [file join $build figures kit]
set liberty [file join $build lib kit tt.lib]
set savedBuild [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]

# One cell with one chain, enough for the chain points of a kit build
set library [dict create header {} cells [dict create sky130_fd_sc_hd__inv_1 [dict create chains [list \
    [dict create index_1 {0.01 0.02 0.05} index_2 {0.0005 0.001 0.002 0.005 0.01}]]]]]
set unseen {{cell sky130_fd_sc_hd__inv_1 related_pin A class cell_rise ratio 0.5}}
set pathRow {output rise slew 0.05 load 0.002 sta_ns 0.1 spice_ns 0.1 error_pct 0.0 ties none}

# Replace a procedure for one test, keeping the original for restore_stubs
set stubbed {}
proc stub {name arguments body} {
    if {$name ni $::stubbed} {
        rename $name $name.saved
        lappend ::stubbed $name
    }
    proc $name $arguments $body
}

proc restore_stubs {} {
    foreach name $::stubbed {
        rename $name {}
        rename $name.saved $name
    }
    set ::stubbed {}
}

# A finished build's set in a build folder of the test's own, every file
# marked as the old one
proc old_set {} {
    file delete -force $::scratch
    set ::env(LACET_BUILD) $::build
    lacet::write_atomic $::liberty "old library\n"
    foreach name {unseen.tsv path.tsv convention.tsv disable.tsv decks.tsv seconds path/chain.sta.txt} {
        lacet::write_atomic [file join $::figures $name] "old $name\n"
    }
}

# Stub the characterisation and every step that runs a tool
proc stub_steps {} {
    stub ::lacet::char::cells {cells datas} {return $::library}
    stub ::lacet::bench::unseen_rows {library} {return $::unseen}
    stub ::lacet::liberty::write {path name library {skip {}}} {
        lacet::write_atomic $path "new library\n"
    }
    stub ::lacet::path::compare {library liberty directory slew load} {
        file mkdir $directory
        lacet::write_atomic [file join $directory chain.sta.txt] "new report\n"
        return [list $::pathRow]
    }
    stub ::lacet::bench::convention {library liberty directory} {return [list $::pathRow]}
    stub ::lacet::bench::disable_check {library} {
        return {{cell sky130_fd_sc_hd__ebufn_2 error_pct 1.0}}
    }
    stub ::lacet::bench::disable_converged {library} {
        return {{cell sky130_fd_sc_hd__ebufn_2 ratio 0.5}}
    }
}

proc clean {} {
    restore_stubs
    file delete -force $::scratch
    if {[llength $::savedBuild]} {
        set ::env(LACET_BUILD) [lindex $::savedBuild 0]
    } else {
        unset -nocomplain ::env(LACET_BUILD)
    }
}

# The first line of each file of the set, the Liberty first
proc first_lines {} {
    set lines [list [lindex [split [lacet::read_text $::liberty] \n] 0]]
    foreach name {unseen.tsv path.tsv convention.tsv disable.tsv path/chain.sta.txt} {
        lappend lines [lindex [split [lacet::read_text [file join $::figures $name]] \n] 0]
    }
    return $lines
}

puts "kit build writes one whole set"

test bench-kit-1 {a chain that fails leaves the last build's Liberty and figures as they were} -setup {
    old_set
    stub_steps
    stub ::lacet::path::compare {library liberty directory slew load} {
        lacet::fail [file join $directory chain.sta.tcl] sta "OpenSTA failed: couldn't execute \"sta\""
    }
} -body {
    set code [catch {lacet::bench::kit} message]
    list $code $message [first_lines] [glob -nocomplain -directory [file join $build staging] *]
} -cleanup clean -match glob -result [list 1 {*/path/chain.sta.tcl: sta: OpenSTA failed: couldn't execute "sta"} \
    {{old library} {old unseen.tsv} {old path.tsv} {old convention.tsv} {old disable.tsv} {old path/chain.sta.txt}} {}]

test bench-kit-2 {a build that passes replaces the whole set and leaves no staging folder} -setup {
    old_set
    stub_steps
} -body {
    lacet::bench::kit
    list [first_lines] [file exists [file join $figures decks.tsv]] \
        [glob -nocomplain -directory [file join $build staging] *]
} -cleanup clean -result [list [list {new library} \
    "cell\trelated_pin\tclass\tratio\twritten" "output\tslew\tload\tsta_ns\tspice_ns\terror_pct\tties" \
    "output\tslew\tload\tsta_ns\tspice_ns\terror_pct\tties" "cell\terror_pct" {new report}] 1 {}]

puts "disable tables against a converged step"

test bench-disable-1 {an entry 4 ps off a 30 ps reference is at the disable bound} -body {
    set row [lacet::bench::converged_row 0.034 0.03002 0.030 0.10 0.004]
    list [format %.4f [dict get $row ratio]] [format %.4f [dict get $row halving_ps]] [format %.4f [dict get $row error_ns]]
} -result {1.0000 0.0200 0.0040}

test bench-disable-2 {an entry just past the bound, fast or slow, has a ratio above 1} -body {
    lmap table {0.03401 0.02599} {
        format %.4f [dict get [lacet::bench::converged_row $table 0.030 0.030 0.10 0.004] ratio]
    }
} -result {1.0025 1.0025}

test bench-disable-3 {the relative bound takes over on a long delay, against the half-step run} -body {
    set row [lacet::bench::converged_row 0.0685 0.0562 0.0561 0.10 0.004]
    list [format %.3f [dict get $row ratio]] [format %.4f [dict get $row halving_ps]]
} -result {2.210 0.1000}

test bench-disable-4 {a halving just past 0.1 ps shows in either order of the two runs} -body {
    lmap pair {{0.0562001 0.0561} {0.0561 0.0562001}} {
        lassign $pair fine half
        format %.4f [dict get [lacet::bench::converged_row 0.0561 $fine $half 0.10 0.004] halving_ps]
    }
} -result {0.1001 0.1001}

test bench-disable-5 {a garbled or missing value fails} -body {
    list [catch {lacet::bench::converged_row 0.0685 soon 0.0561 0.10 0.004} first] $first \
        [catch {lacet::bench::converged_row {} 0.0561 0.0561 0.10 0.004} second] $second
} -result {1 {disable_converged: fine: not a finite number: 'soon'} 1 {disable_converged: table: not a finite number: ''}}

cleanupTests
