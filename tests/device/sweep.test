package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $here cases sweep]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-sweep-[pid]]
set build [file join $scratch build]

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

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set nfet [dict create name nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n \
    l 0.15 w 1 temp 27 vdd 1.8 group datasheet]
set pfet [dict create name pfet_01v8_l0p15_w1_t27 flavour pfet_01v8 type p \
    l 0.15 w 1 temp 27 vdd 1.8 group datasheet]
set hv [dict create name nfet_g5v0d10v5_l0p5_w1_t27 flavour nfet_g5v0d10v5 type n \
    l 0.5 w 1 temp 27 vdd 5.0 group datasheet]

# Make the points of a whole sweep with a drain current that grows with the index
proc synthetic {device} {
    set points {}
    foreach curve [lacet::sweep::plan $device] {
        for {set index 0} {$index < [dict get $curve count]} {incr index} {
            set point [list [dict get $curve curve] [dict get $curve kind] [dict get $curve step] $index]
            foreach node {gate drain source} {
                lassign [dict get $curve $node] start step
                lappend point [expr {$start + $index * $step}]
            }
            set current [expr {1e-9 * ($index + 1)}]
            lappend point $current $current
            lappend points $point
        }
    }
    return $points
}

# Give the results a deck would print for a device, with ngspice signs
proc printed {device drain source} {
    set sign [lacet::sweep::sign $device]
    set values [dict create]
    set n 0
    foreach point [synthetic $device] {
        lassign $point curve kind step index vg vd vs
        dict set values vg_$n [expr {$sign * $vg}]
        dict set values vd_$n [expr {$sign * $vd}]
        dict set values vs_$n [expr {$sign * $vs}]
        dict set values ivd_$n $drain
        dict set values ivs_$n $source
        incr n
    }
    return $values
}

# Write a good sweep file, change its text, and give the path
proc sweep_file {name {change {}}} {
    set path [file join $::scratch $name.tsv]
    set text [lacet::sweep::format_file $::nfet 0123abcd [synthetic $::nfet]]
    set lines [split $text \n]
    if {$change ne ""} {
        set lines [apply [list lines $change] $lines]
    }
    write_file $path [join $lines \n]
    return $path
}

# Change one field of the data line of point n, which is file line n + 4
proc set_field {lines n column value} {
    set fields [split [lindex $lines [expr {$n + 3}]] \t]
    lset fields $column $value
    lset lines [expr {$n + 3}] [join $fields \t]
    return $lines
}

# List the points that differ beyond the twelve digits a file keeps
proc differences {read written} {
    set result {}
    foreach first $read second $written {
        set same [expr {[lrange $first 0 1] eq [lrange $second 0 1]
            && [lindex $first 3] == [lindex $second 3]}]
        foreach a [lreplace $first 0 3 [lindex $first 2]] b [lreplace $second 0 3 [lindex $second 2]] {
            if {abs($a - $b) > 1e-11 * max(abs($a), abs($b))} {
                set same 0
            }
        }
        if {!$same} {
            lappend result $first
        }
    }
    return $result
}

proc point {curve index id is} {
    return [list $curve transfer_linear 0 $index 0.5 0.05 0 $id $is]
}

proc flags {classified} {
    return [lmap point $classified {list [dict get $point above] [dict get $point kept]}]
}

puts "plan"

test sweep-1.1 {the plan has 20 curves of 1810 points in the four kinds} -body {
    set plan [lacet::sweep::plan $nfet]
    list [llength $plan] [lacet::sweep::count $plan] \
        [lmap curve $plan {dict get $curve count}] \
        [lsort -unique [lmap curve $plan {dict get $curve kind}]]
} -result {20 1810 {91 91 91 91 91 91 91 91 91 91 90 90 90 90 90 90 90 90 90 90} {output_forward output_reverse transfer_linear transfer_saturation}}

test sweep-1.2 {the 1.8 V curves step V_S and V_G at the planned values} -body {
    lmap curve [lacet::sweep::plan $nfet] {format %g [dict get $curve step]}
} -result {0 0.2 0.4 0.6 0.8 0 0.2 0.4 0.6 0.8 0.6 0.9 1.2 1.5 1.8 0.6 0.9 1.2 1.5 1.8}

# At V_S = 0.8 V the linear drain is 0.85 V, and the output sweeps start at 1.8/90 = 0.02 V.
test sweep-1.3 {every node starts and steps as planned on the 1.8 V device} -body {
    set plan [lacet::sweep::plan $nfet]
    lmap c {4 9 14 19} {
        set curve [lindex $plan $c]
        lmap node {gate drain source} {
            lmap value [dict get $curve $node] {format %.6g $value}
        }
    }
} -result {{{0 0.02} {0.85 0} {0.8 0}} {{0 0.02} {1.8 0} {0.8 0}} {{1.8 0} {0.02 0.02} {0 0}} {{1.8 0} {0 0} {0.02 0.02}}}

# Scaled by 5/1.8: V_S = 0.8 V becomes 2.2222 V, its linear drain 0.85 * 5/1.8 = 2.3611 V,
# V_G = 0.6 V becomes 1.6667 V, and the output step is 5/90 = 0.055556 V.
test sweep-1.4 {every stepped and fixed voltage of the 5 V device is scaled} -body {
    set plan [lacet::sweep::plan $hv]
    lmap c {4 9 10 15} {
        set curve [lindex $plan $c]
        list [format %.5g [dict get $curve step]] [lmap node {gate drain source} {
            lmap value [dict get $curve $node] {format %.5g $value}
        }]
    }
} -result {{2.2222 {{0 0.055556} {2.3611 0} {2.2222 0}}} {2.2222 {{0 0.055556} {5 0} {2.2222 0}}} {1.6667 {{1.6667 0} {0.055556 0.055556} {0 0}}} {1.6667 {{1.6667 0} {0 0} {0.055556 0.055556}}}}

test sweep-1.5 {the last point of every swept curve lands on VDD} -body {
    lsort -unique [lmap curve [lacet::sweep::plan $hv] {
        set last [expr {[dict get $curve count] - 1}]
        set swept [lmap node {gate drain source} {
            lassign [dict get $curve $node] start step
            if {$step == 0} continue
            format %.9g [expr {$start + $last * $step}]
        }]
        set swept
    }]
} -result 5

puts "decks"

test sweep-2.1 {a p-channel deck negates the sums and expects five values a point} -body {
    set deck [lacet::sweep::deck $pfet]
    set text [dict get $deck text]
    set expect [dict get $deck expect]
    list [dict get $deck name] [lindex [split $text \n] 0] \
        [regexp {\nxdut d g s b sky130_fd_pr__pfet_01v8 w=1 l=0\.15\n} $text] \
        [regexp {\n\.temp 27\n} $text] [regexp -all {let \w+ = -1 \* \(} $text] \
        [llength $expect] [lrange $expect 0 4] [lindex $expect end]
} -result {pfet_01v8_l0p15_w1_t27 {* sweep pfet_01v8_l0p15_w1_t27} 1 1 3 9050 {vg_0 vd_0 vs_0 ivd_0 ivs_0} ivs_1809}

# compose reads "0 -0.2" as one difference, so a negative value would merge two curves.
test sweep-2.2 {no value handed to compose is negative} -body {
    set text [dict get [lacet::sweep::deck $pfet] text]
    set lines [regexp -all -inline -line {^compose .*$} $text]
    list [llength $lines] [regexp -all -- {-} [join $lines]]
} -result {7 0}

test sweep-2.3 {an n-channel deck keeps the sign and the counts of its curves} -body {
    set text [dict get [lacet::sweep::deck $nfet] text]
    list [regexp -all {let \w+ = 1 \* \(} $text] \
        [regexp -line -inline {^compose counts values .*$} $text] [regexp -line -inline {^let curves = .*$} $text]
} -result {3 {{compose counts values 91 91 91 91 91 91 91 91 91 91 90 90 90 90 90 90 90 90 90 90}} {{let curves = 20}}}

puts "results to points"

# In forward operation an n device draws current into the drain, so the drain
# source branch reads negative, and the source branch reads positive.
test sweep-3.1 {n-channel results give positive forward currents} -body {
    set points [lacet::sweep::points $nfet log [printed $nfet -2e-6 1e-6]]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {1810 {0 transfer_linear 0.0 0 0.0 0.05 0.0 2e-6 1e-6} {19 output_reverse 1.8 89 1.8 0.0 1.8 2e-6 1e-6}}

test sweep-3.2 {p-channel results are negated back to the n-channel convention} -body {
    set points [lacet::sweep::points $pfet log [printed $pfet 2e-6 -1e-6]]
    set negative 0
    foreach point $points {
        foreach value [lrange $point 4 end] {
            if {$value < 0} {
                incr negative
            }
        }
    }
    list [lindex $points 95] [lindex $points end] $negative
} -result {{1 transfer_linear 0.2 4 0.08 0.25 0.2 2e-6 1e-6} {19 output_reverse 1.8 89 1.8 0.0 1.8 2e-6 1e-6} 0}

test sweep-3.3 {a simulated bias off the plan fails naming the log and the point} -body {
    set values [printed $nfet -1e-6 1e-6]
    dict set values vd_100 0.5
    lacet::sweep::points $nfet deck.log $values
} -returnCodes error -result "deck.log: nfet_01v8_l0p15_w1_t27 point 100 vd: simulated at 0.5 V, planned 0.25 V"

puts "sweep files"

test sweep-4.1 {a whole written file reads back} -setup fresh -body {
    set path [sweep_file good]
    set sweep [lacet::sweep::read $path]
    set lines [split [lacet::read_text $path] \n]
    list [dict get $sweep device] [llength [dict get $sweep points]] \
        [differences [dict get $sweep points] [synthetic $nfet]] [lrange $lines 0 3] [llength $lines]
} -cleanup clean -result [list [dict remove $nfet group] 1810 {} [list \
    "# generated by `lacet build sweeps` from deck hash 0123abcd" \
    "# device nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n l 0.15 w 1 temp 27 vdd 1.8" \
    "curve\tkind\tstep\tindex\tvg\tvd\tvs\tid\tis" \
    "0\ttransfer_linear\t0\t0\t0\t0.05\t0\t1e-09\t1e-09"] 1814]

set number 1
foreach {title change message} {
    {a missing column}
        {lset lines 13 [join [lrange [split [lindex $lines 13] \t] 0 end-1] \t]; set lines}
        {line 14: 8 columns, expected 9}
    {an extra column}
        {lset lines 13 "[lindex $lines 13]\t0"; set lines}
        {line 14: 10 columns, expected 9}
    {a NaN}
        {set_field $lines 200 7 nan}
        {line 204 id: not a finite number: 'nan'}
    {an infinite current}
        {set_field $lines 201 8 -Inf}
        {line 205 is: not a finite number: '-Inf'}
    {a current past the largest double}
        {set_field $lines 202 7 1e999}
        {line 206 id: not a finite number: '1e999'}
    {a drain current of zero}
        {set_field $lines 204 7 0}
        {line 208 id: a drain current of zero, which no swept point carries}
    {a hexadecimal voltage}
        {set_field $lines 203 5 0x10}
        {line 207 vd: not a finite number: '0x10'}
    {a word for a voltage}
        {set_field $lines 5 4 high}
        {line 9 vg: not a finite number: 'high'}
    {a curve number that is not a count}
        {set_field $lines 5 0 x1}
        {line 9 curve: not a count: 'x1'}
    {an unknown kind}
        {set_field $lines 5 1 transfer}
        {line 9 kind: unknown kind 'transfer'}
    {a curve one point short}
        {lreplace $lines 730 730}
        {curve 7 (transfer_saturation): 90 points, planned 91; `lacet build sweeps` writes the file again}
    {a file cut off in the last curve}
        {lrange $lines 0 end-31}
        {curve 19 (output_reverse): 60 points, planned 90; `lacet build sweeps` writes the file again}
    {a missing last curve}
        {lrange $lines 0 end-91}
        {curve 19 (output_reverse): 0 points, planned 90; `lacet build sweeps` writes the file again}
    {points out of order}
        {set_field $lines 3 3 4}
        {curve 0 (transfer_linear) point 3: index 4 out of order}
    {a step that differs from the plan}
        {set_field $lines 91 2 0.3}
        {curve 1 (transfer_linear) point 0: step 0.3, planned 0.2}
    {a header with two columns swapped}
        {lset lines 2 "curve\tkind\tstep\tindex\tvg\tvd\tvs\tis\tid"; set lines}
        {line 3: header differs from 'curve kind step index vg vd vs id is'}
    {a missing device line}
        {lreplace $lines 1 1}
        {device: no '# device' line}
    {a device line that disagrees with its name}
        {lset lines 1 [string map {"w 1" "w 2"} [lindex $lines 1]]; set lines}
        {line 2 w: differs from the device name nfet_01v8_l0p15_w1_t27}
    {a device line with a value missing}
        {lset lines 1 [string map {" vdd 1.8" ""} [lindex $lines 1]]; set lines}
        {line 2: device line must name the device and six values}
} {
    incr number
    test sweep-4.$number "a file with $title fails naming the file" -setup fresh -body {
        set path [sweep_file bad $change]
        list [catch {lacet::sweep::read $path} result] $result
    } -cleanup clean -result [list 1 "$scratch/bad.tsv: $message"]
}

test sweep-4.20 {a missing file fails naming it} -body {
    lacet::sweep::read [file join $scratch none.tsv]
} -returnCodes error -result "$scratch/none.tsv: file: cannot be read"

puts "hold-out and leakage filter"

test sweep-5.1 {every third point from index 2 is held out of the fit} -body {
    set classified [lacet::sweep::classify $nfet [synthetic $nfet]]
    set held {}
    set counts [dict create]
    foreach point $classified {
        if {[dict get $point held]} {
            if {[dict get $point curve] == 0} {
                lappend held [dict get $point index]
            }
            dict incr counts [dict get $point curve]
        }
    }
    list [lrange $held 0 3] [lindex $held end] [lsort -unique [dict values $counts]] [dict size $counts]
} -result {{2 5 8 11} 89 30 20}

# W/L = 1/0.15 puts the threshold at 100 nA / 0.15 = 666.67 nA.
set limit [expr {100e-9 * 1 / 0.15}]
test sweep-5.2 {the threshold holds just past its limit each way} -body {
    flags [lacet::sweep::classify $nfet [list \
        [point 0 0 [expr {$limit * (1 - 1e-6)}] [expr {$limit * (1 - 1e-6)}]] \
        [point 0 1 [expr {$limit * (1 + 1e-6)}] [expr {$limit * (1 + 1e-6)}]] \
        [point 0 2 [expr {-$limit * (1 - 1e-6)}] [expr {-$limit * (1 - 1e-6)}]] \
        [point 0 3 [expr {-$limit * (1 + 1e-6)}] [expr {-$limit * (1 + 1e-6)}]]]]
} -result {{0 1} {1 1} {0 1} {1 1}}

# Below threshold at 1 nA, a gap of 1 % of the larger current times 1 -/+ 1e-6.
set under [expr {1e-9 * (1 - 0.01 * (1 - 1e-6))}]
set over [expr {1e-9 * (1 - 0.01 * (1 + 1e-6))}]
test sweep-5.3 {below threshold the currents must agree within 1 %, in both orders} -body {
    flags [lacet::sweep::classify $nfet [list \
        [point 0 0 1e-9 $under] [point 0 1 1e-9 $over] \
        [point 0 2 $under 1e-9] [point 0 3 $over 1e-9]]]
} -result {{0 1} {0 0} {0 1} {0 0}}

test sweep-5.4 {a leakage pair flowing into both terminals is set aside} -body {
    flags [lacet::sweep::classify $nfet [list [point 4 0 8.6e-13 -8.1e-13]]]
} -result {{0 0}}

# The S3 case: impact ionisation parts the currents above threshold, and the point must stay.
test sweep-5.5 {an above-threshold point with a 3 % mismatch stays kept, in both orders} -body {
    flags [lacet::sweep::classify $hv [list [point 9 60 1e-4 0.97e-4] [point 9 61 0.97e-4 1e-4]]]
} -result {{1 1} {1 1}}

test sweep-5.6 {points set aside are counted per curve, including curves with none} -body {
    lacet::sweep::set_aside [lacet::sweep::classify $nfet [list \
        [point 0 0 1e-12 -1e-12] [point 0 1 1e-12 -1e-12] [point 0 2 1e-9 1e-9] \
        [list 1 transfer_saturation 0.2 0 0.5 1.8 0.2 1e-9 1e-9] \
        [list 2 output_forward 0.6 0 0.6 0.02 0 1e-12 2e-12]]]
} -result {{0 transfer_linear 0 2} {1 transfer_saturation 0.2 0} {2 output_forward 0.6 1}}

puts "recorded curve"

set recorded [file join $cases nfet_01v8_vs0p8_linear.tsv]

test sweep-6.1 {the recorded curve is the linear curve at V_S = 0.8 V of the nfet at W 1, L 0.15} -body {
    set sweep [lacet::sweep::read_lines $recorded]
    set points [dict get $sweep points]
    list [dict get $sweep device name] [llength $points] \
        [lsort -unique [lmap point $points {lrange $point 0 2}]] \
        [lsort -unique [lmap point $points {format %.4g [lindex $point 5]}]] \
        [lindex $points 0 4] [lindex $points end 4]
} -result {nfet_01v8_l0p15_w1_t27 91 {{4 transfer_linear 0.8}} 0.85 0.0 1.8}

# The lines of the recorded file give, with id and is in pA:
#   index  0, V_G 0.00 V: id 0.860, is -0.810, so |id - is| is 194 % of id
#   index 50, V_G 1.00 V: id 0.901, is -0.769, 185 %
#   index 64, V_G 1.28 V: id 141.70, is 140.03, so 1.67 / 141.70 = 1.18 %
#   index 65, V_G 1.30 V: id 251.75, is 250.08, so 1.67 / 251.75 = 0.66 %
#   index 80, V_G 1.60 V: id 561 nA, below the threshold of 666.67 nA
#   index 81, V_G 1.62 V: id 825 nA, above it
# The 1.67 pA leak falls below 1 % of the current from index 65 on, so indices
# 0 to 64, 65 points, are set aside, and indices 81 to 90 are above threshold.
test sweep-6.2 {the filter sets aside the flat leakage of the recorded curve} -body {
    set sweep [lacet::sweep::read_lines $recorded]
    set classified [lacet::sweep::classify [dict get $sweep device] [dict get $sweep points]]
    set aside [lmap point $classified {
        if {[dict get $point kept]} continue
        dict get $point index
    }]
    list [lacet::sweep::set_aside $classified] [lindex $aside 0] [lindex $aside end] \
        [llength [lmap point $classified {if {![dict get $point above]} continue; set point}]]
} -result {{{4 transfer_linear 0.8 65}} 0 64 10}

test sweep-6.3 {the flat part from V_G = 0 to 0.8 V reads 0.86 pA into the drain and 0.81 pA into the source} -body {
    set sweep [lacet::sweep::read_lines $recorded]
    lsort -unique [lmap point [dict get $sweep points] {
        lassign $point curve kind step index vg vd vs id is
        if {$vg > 0.8 + 1e-9} continue
        list [format %.3g [expr {$id * 1e12}]] [format %.3g [expr {$is * 1e12}]]
    }]
} -result {{0.86 -0.81}}

puts "failing deck"

test sweep-7.1 {a deck that ngspice cannot run fails naming the deck} -setup fresh -body {
    set device [dict replace $nfet name nokit_fet_l0p15_w1_t27 flavour nokit_fet]
    set caught [catch {lacet::sweep::run [list $device]} message]
    list $caught [string match "*: nokit_fet_l0p15_w1_t27*: ngspice *" $message] \
        [glob -nocomplain -directory [file join $build cache] *] \
        [file exists [file join $build sweeps]]
} -cleanup clean -result {1 1 {} 0}

test sweep-7.2 {a build of a device outside the set fails before any run} -setup fresh -body {
    list [catch {lacet::sweep::build nfet_01v8_l0p15_w2_t27} message] $message \
        [file exists [file join $build run]]
} -cleanup clean -result {1 {device: nfet_01v8_l0p15_w2_t27: is not in the device set (`lacet devices` lists it)} 0}

# Give each device's synthetic sweep with a fixed ngspice time, 1.5 s for the
# n-channel device and 2.0 s for the p-channel one
proc timed_run {devices} {
    set sweeps [dict create]
    foreach device $devices seconds {1.5 2.0} {
        dict set sweeps [dict get $device name] [dict create hash [string repeat ab 32] seconds $seconds \
            points [synthetic $device]]
    }
    return $sweeps
}

test sweep-7.3 {the build reports the sum of the ngspice times of its decks} -setup {
    fresh
    rename lacet::sweep::run saved_run
    rename timed_run lacet::sweep::run
} -body {
    llength [lacet::sweep::build {nfet_01v8_l0p15_w1_t27 pfet_01v8_l0p15_w1_t27}]
} -cleanup {
    rename lacet::sweep::run timed_run
    rename saved_run lacet::sweep::run
    clean
} -match glob -output {*sweeps: 2 decks, ngspice 3.5 s in total, wall *} -result 2

puts "second simulation"

# A p-channel point of the sweep against a deck written apart from the sweep
# template, which catches a lost sign or a swapped drain and source
test sweep-8.1 {a p-channel sweep point equals a direct operating point} -setup fresh -body {
    set results [lacet::sweep::run [list $pfet]]
    set points [dict get $results [dict get $pfet name] points]
    set point [lsearch -inline -regexp $points {^\S+ output_forward 1.8 89 }]
    lassign $point - - - - vg vd vs id is
    set deck [join [list "* direct operating point of pfet_01v8" \
        [lacet::kit::model_lines] ".temp 27" \
        "xdut d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15" \
        "vd d 0 -1.8" "vg g 0 -1.8" "vs s 0 0" "vb b 0 0" \
        ".control" "set numdgt=12" "op" "let lacet_drain = i(vd)" "print lacet_drain" ".endc" ".end"] \n]
    set direct [dict get [lacet::runner::run [list [dict create name direct text $deck expect drain]]] direct drain]
    # the sweep stores the current into the drain in the n-channel sense,
    # which for the p device is the current out of its drain, i(vd)
    list $vg $vd $vs [expr {$id > 1e-4}] [expr {abs($id - $direct) <= 1e-9 * abs($direct)}]
} -cleanup clean -result {1.8 1.8 0.0 1 1}

clean
cleanupTests
