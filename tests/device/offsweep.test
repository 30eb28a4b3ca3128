package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $here cases offsweep]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-offsweep-[pid]]

# Keep the caller's settings
foreach name {LACET_BUILD LACET_JOBS} {
    set saved($name) [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
}

proc fresh {} {
    file delete -force $::scratch
    file mkdir [file join $::scratch sweeps]
    set ::env(LACET_BUILD) $::scratch
    set ::env(LACET_JOBS) 1
}

proc clean {} {
    file delete -force $::scratch
    foreach name {LACET_BUILD LACET_JOBS} {
        if {[llength $::saved($name)]} {
            set ::env($name) [lindex $::saved($name) 0]
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set nfet [dict create name nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n \
    l 0.15 w 1 temp 27 vdd 1.8 group datasheet]
set hv [dict create name nfet_g5v0d10v5_l0p5_w1_t27 flavour nfet_g5v0d10v5 type n \
    l 0.5 w 1 temp 27 vdd 5.0 group datasheet]
set nfet_name [dict get $nfet name]
set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}]

# Rows of a whole file at the drawn biases, with a current that grows with V_G
proc synthetic {device} {
    set rows {}
    foreach bias [lacet::offsweep::plan $device] {
        set current [expr {1e-9 * (1.0 + [lindex $bias 0])}]
        lappend rows [list [llength $rows] {*}$bias $current $current]
    }
    return $rows
}

# Write a good .off file, change its lines, and give the path
proc off_file {{change {}}} {
    set path [lacet::offsweep::path $::nfet_name]
    set lines [split [lacet::offsweep::format_file $::nfet 0123abcd [synthetic $::nfet]] \n]
    if {$change ne ""} {
        set lines [apply [list lines $change] $lines]
    }
    write_file $path [join $lines \n]
    return $path
}

# Change one field of point n, which is on file line n + 4
proc set_field {lines n column value} {
    set fields [split [lindex $lines [expr {$n + 3}]] \t]
    lset fields $column $value
    lset lines [expr {$n + 3}] [join $fields \t]
    return $lines
}

puts "the draw"

test offsweep-draw-1 {the seed gives the committed first biases at 1.8 V and 5 V} -body {
    set committed {}
    foreach line [lrange [split [string trim [lacet::read_text [file join $cases first_biases.tsv]]] \n] 2 end] {
        lappend committed [split $line \t]
    }
    set drawn {}
    foreach device [list $nfet $hv] {
        set plan [lacet::offsweep::plan $device]
        foreach n {0 1 2 3 4} {
            lappend drawn [list [format %.1f [dict get $device vdd]] $n \
                {*}[lmap value [lindex $plan $n] {format %.15g $value}]]
        }
    }
    list [llength $committed] [expr {$drawn eq $committed}]
} -result {10 1}

test offsweep-draw-2 {two draws in one run give the same 200 biases} -body {
    set first [lacet::offsweep::plan $nfet]
    set second [lacet::offsweep::plan $nfet]
    list [llength $first] [expr {$first eq $second}]
} -result {200 1}

test offsweep-draw-3 {the biases fill the box from 0 to VDD in every node} -body {
    lmap device [list $nfet $hv] {
        set vdd [dict get $device vdd]
        set plan [lacet::offsweep::plan $device]
        lmap index {0 1 2} {
            set column [lmap bias $plan {lindex $bias $index}]
            expr {[tcl::mathfunc::min {*}$column] >= 0 && [tcl::mathfunc::min {*}$column] < 0.05 * $vdd
                && [tcl::mathfunc::max {*}$column] < $vdd && [tcl::mathfunc::max {*}$column] > 0.95 * $vdd}
        }
    }
} -result {{1 1 1} {1 1 1}}

test offsweep-draw-4 {a fraction takes the top 53 bits of the state} -body {
    list [lacet::offsweep::fraction 0] [lacet::offsweep::fraction [expr {1 << 63}]] \
        [expr {[lacet::offsweep::fraction [expr {2**64 - 1}]] < 1.0}] [lacet::offsweep::next 0]
} -result [list 0.0 0.5 1 $lacet::offsweep::increment]

puts "the box"

test offsweep-box-1 {a bias just past either edge of the box fails, one on the edge passes} -body {
    set verdicts {}
    foreach bias {{0 0 0} {1.8 1.8 1.8} {1.8000001 0 0} {0 -1e-9 0} {0 0 1.9}} {
        lappend verdicts [catch {lacet::offsweep::inside device "point 0" 1.8 $bias}]
    }
    set verdicts
} -result {0 0 1 1 1}

test offsweep-box-2 {a drawn bias outside the box fails naming the device, point and node} -setup {
    rename ::lacet::offsweep::draw ::lacet::offsweep::draw_kept
    proc ::lacet::offsweep::draw {} {
        return [list 0.5 0.5 0.5 0.2 1.01 0.3]
    }
} -body {
    lacet::offsweep::plan $nfet
} -cleanup {
    rename ::lacet::offsweep::draw {}
    rename ::lacet::offsweep::draw_kept ::lacet::offsweep::draw
} -returnCodes error -match glob -result {nfet_01v8_l0p15_w1_t27: point 1 vd: 1.818* V lies outside the box from 0 to 1.8 V}

test offsweep-box-3 {a negative drawn bias fails} -setup {
    rename ::lacet::offsweep::draw ::lacet::offsweep::draw_kept
    proc ::lacet::offsweep::draw {} {
        return [list -0.01 0.5 0.5]
    }
} -body {
    lacet::offsweep::plan $nfet
} -cleanup {
    rename ::lacet::offsweep::draw {}
    rename ::lacet::offsweep::draw_kept ::lacet::offsweep::draw
} -returnCodes error -match glob -result {*point 0 vg: -0.018* V lies outside the box*}

test offsweep-box-4 {a file bias outside the box fails naming the file} -setup fresh -body {
    lacet::offsweep::read [off_file {set_field $lines 7 3 1.85}]
} -cleanup clean -returnCodes error -match glob -result {*nfet_01v8_l0p15_w1_t27.off: line 11 vs: 1.85 V lies outside the box from 0 to 1.8 V}

puts "the file"

test offsweep-file-1 {a written file reads back at the drawn biases} -setup fresh -body {
    set read [lacet::offsweep::read [off_file]]
    set rows [synthetic $nfet]
    set worst 0.0
    foreach point [dict get $read points] row $rows {
        foreach a [lrange $point 1 end] b [lrange $row 1 end] {
            set worst [expr {max($worst, abs($a - $b) / abs($b + 1e-30))}]
        }
    }
    list [dict get $read device name] [llength [dict get $read points]] [expr {$worst < 1e-11}]
} -cleanup clean -result {nfet_01v8_l0p15_w1_t27 200 1}

test offsweep-file-2 {a missing file fails naming it} -setup fresh -body {
    lacet::offsweep::read [lacet::offsweep::path $nfet_name]
} -cleanup clean -returnCodes error -match glob -result {*/sweeps/nfet_01v8_l0p15_w1_t27.off: file: cannot be read}

test offsweep-file-3 {a garbled current fails naming the file and line} -setup fresh -body {
    lacet::offsweep::read [off_file {set_field $lines 12 4 1.2e-9x}]
} -cleanup clean -returnCodes error -match glob -result {*nfet_01v8_l0p15_w1_t27.off: line 16 id: not a finite number: '1.2e-9x'}

test offsweep-file-4 {a cut file fails and names the command that writes it again} -setup fresh -body {
    lacet::offsweep::read [off_file {lrange $lines 0 end-20}]
} -cleanup clean -returnCodes error -match glob -result {*nfet_01v8_l0p15_w1_t27.off: points: 181 points, drawn 200;*lacet build offsweep*}

test offsweep-file-5 {a bias inside the box but off the draw fails} -setup fresh -body {
    lacet::offsweep::read [off_file {set_field $lines 3 1 0.9}]
} -cleanup clean -returnCodes error -match glob -result {*.off: line 7 vg: 0.9 V, drawn 0.857477452044* V}

test offsweep-file-6 {points out of order fail} -setup fresh -body {
    lacet::offsweep::read [off_file {set_field $lines 5 0 6}]
} -cleanup clean -returnCodes error -match glob -result {*.off: line 9 index: '6' where point 5 belongs}

test offsweep-file-7 {a file without its header fails} -setup fresh -body {
    lacet::offsweep::read [off_file {lreplace $lines 2 2}]
} -cleanup clean -returnCodes error -match glob -result {*.off: line 3: header differs from 'index vg vd vs id is'}

test offsweep-file-8 {a zero drain current fails} -setup fresh -body {
    lacet::offsweep::read [off_file {set_field $lines 0 4 0}]
} -cleanup clean -returnCodes error -match glob -result {*.off: line 4 id: a drain current of zero}

test offsweep-file-9 {an empty file fails naming it} -setup fresh -body {
    lacet::offsweep::read [off_file {list}]
} -cleanup clean -returnCodes error -match glob -result {*nfet_01v8_l0p15_w1_t27.off: *}

puts "worst and median"

# Rows whose kit currents sit off the model by the given errors: relative
# errors above threshold, decades below it, and the set-aside rows carry a
# source current half their drain current
proc judged_rows {above below aside} {
    set rows {}
    foreach error $above {
        set model [lacet::acm::current $::values 1.8 1.0 0.0]
        set current [expr {$model / (1.0 + $error)}]
        lappend rows [list [llength $rows] 1.8 1.0 0.0 $current $current]
    }
    foreach decades $below {
        set model [lacet::acm::current $::values 0.0 1.0 0.0]
        set current [expr {$model * pow(10.0, $decades)}]
        lappend rows [list [llength $rows] 0.0 1.0 0.0 $current $current]
    }
    foreach decades $aside {
        set model [lacet::acm::current $::values 0.0 1.0 0.0]
        set current [expr {$model * pow(10.0, $decades)}]
        lappend rows [list [llength $rows] 0.0 1.0 0.0 $current [expr {0.5 * $current}]]
    }
    return $rows
}

proc summary {figures} {
    list [format %.4f [dict get $figures worst_pct]] [format %.4f [dict get $figures median_pct]] \
        [lindex [dict get $figures worst_at] 3] [dict get $figures above] \
        [format %.4f [dict get $figures worst_decades]] [format %.4f [dict get $figures median_decades]] \
        [dict get $figures below] [dict get $figures set_aside]
}

test offsweep-judge-0 {the rows sit on the planned sides of the threshold} -body {
    set limit [lacet::sweep::threshold $nfet]
    lmap row [judged_rows {0.02} {0.3} {2.0}] {expr {abs([lindex $row 4]) >= $limit}}
} -result {1 0 0}

test offsweep-judge-1 {the worst and median above threshold are picked in either order} -body {
    set rows [judged_rows {0.02 0.08 0.05} {0.1 -0.5 0.3} {}]
    list [summary [lacet::offsweep::judge $nfet $values $rows]] \
        [summary [lacet::offsweep::judge $nfet $values [lreverse $rows]]]
} -result {{8.0000 5.0000 {point 1} 3 0.5000 0.3000 3 0} {8.0000 5.0000 {point 1} 3 0.5000 0.3000 3 0}}

test offsweep-judge-2 {the worst is found first or last, and an even count takes the mean of the middle pair} -body {
    set first [judged_rows {0.09 0.01 0.02 0.04} {0.2 0.4} {}]
    set last [judged_rows {0.01 0.02 0.04 0.09} {0.4 0.2} {}]
    lmap rows [list $first $last] {lrange [summary [lacet::offsweep::judge $nfet $values $rows]] 0 5}
} -result {{9.0000 3.0000 {point 0} 4 0.4000 0.3000} {9.0000 3.0000 {point 3} 4 0.4000 0.3000}}

test offsweep-judge-3 {points set aside by the drain-source filter are left out} -body {
    set rows [judged_rows {0.02 0.05} {0.1 0.3} {2.0 -3.0}]
    summary [lacet::offsweep::judge $nfet $values $rows]
} -result {5.0000 3.5000 {point 1} 2 0.3000 0.2000 2 2}

test offsweep-judge-4 {a draw with no kept point above threshold fails by device} -body {
    lacet::offsweep::judge $nfet $values [judged_rows {} {0.1 0.2} {}]
} -returnCodes error -result {nfet_01v8_l0p15_w1_t27: offsweep: no kept point above threshold, so its figure has no value}

test offsweep-judge-5 {a draw with no kept point below threshold fails by device} -body {
    lacet::offsweep::judge $nfet $values [judged_rows {0.01 0.02} {} {0.5}]
} -returnCodes error -result {nfet_01v8_l0p15_w1_t27: offsweep: no kept point below threshold, so its figure has no value}

test offsweep-bench-1 {every printed off-sweep figure has a format} -body {
    set figures [dict create offsweep [lacet::offsweep::judge $nfet $values [judged_rows {0.02} {0.1} {}]]]
    set missing {}
    foreach key [dict keys [lacet::devbench::offsweep_summary $figures]] {
        if {![dict exists $lacet::devbench::formats $key]} {
            lappend missing $key
        }
    }
    list [dict size [lacet::devbench::offsweep_summary $figures]] $missing
} -result {5 {}}

test offsweep-report-1 {the report row meets its target up to the limit and misses just past it} -body {
    lmap worst {9.99 10.0 10.01} {
        set off [dict create worst_pct $worst median_pct 3.0 worst_at {1.2 0.9 0.1 {point 7}} above 60 \
            worst_decades 0.4 median_decades 0.1 below 30 set_aside 110]
        lindex [lacet::report::offsweep_row device $off 10.0] end
    }
} -result {meets meets misses}

test offsweep-report-2 {the report row names the worst point and its biases} -body {
    set off [dict create worst_pct 12.345 median_pct 3.0 worst_at {1.2 0.9 0.1 {point 7}} above 60 \
        worst_decades 0.4 median_decades 0.1 below 30 set_aside 110]
    lrange [lacet::report::offsweep_row device $off 10.0] 0 4
} -result {device 12.35 3.00 {point 7, 1.2, 0.9, 0.1} 60}

puts "kit device against a direct ngspice operating point"

# The deck of the flow runs a p-channel device with every node negated; a
# direct run at the negated biases of one point must give the same drain
# and source currents, with the n-channel sign the file gives them
test offsweep-kit-1 {an off-sweep point of pfet_01v8 matches a direct operating point} -setup fresh -body {
    set device [lindex [lacet::devices::select {pfet_01v8_l0p15_w1_t27}] 0]
    lacet::offsweep::build [list [dict get $device name]]
    set points [dict get [lacet::offsweep::read [lacet::offsweep::path [dict get $device name]]] points]
    set limit [lacet::sweep::threshold $device]
    set point [lsearch -inline -index 0 -integer $points 2]
    lassign $point index vg vd vs id is

    # Run the negated biases directly with ngspice
    set fields [list "{{MODELS}}" [lacet::kit::model_lines] "{{TEMP}}" [dict get $device temp] \
        "{{FLAVOUR}}" [dict get $device flavour] "{{W}}" [dict get $device w] "{{L}}" [dict get $device l] \
        "{{GATE}}" [format %.12g [expr {-$vg}]] "{{DRAIN}}" [format %.12g [expr {-$vd}]] \
        "{{SOURCE}}" [format %.12g [expr {-$vs}]]]
    set folder [file join $::scratch direct]
    file mkdir $folder
    write_file [file join $folder deck.sp] [string map $fields [lacet::read_text [file join $cases operating.sp]]]
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set output [exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>/dev/null"]
    regexp -line {^lacet_ivd = (\S+)$} $output -> drain
    regexp -line {^lacet_ivs = (\S+)$} $output -> source
    list [expr {abs($id) >= $limit}] [expr {$vd > $vs && $id > 0}] \
        [expr {abs($id - $drain) <= 1e-9 * abs($drain)}] [expr {abs($is + $source) <= 1e-9 * abs($source)}]
} -cleanup clean -result {1 1 1 1}

cleanupTests
