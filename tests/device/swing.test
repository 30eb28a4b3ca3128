package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file dirname [file normalize [info script]]]]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-swing-[pid]]

# Keep the caller's settings
foreach name {LACET_BUILD LACET_JOBS} {
    set saved($name) [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
}

proc fresh {} {
    file delete -force $::scratch
    file mkdir [file join $::scratch sweeps] [file join $::scratch fits]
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
    return $path
}

set nfet [dict create name nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n l 0.15 w 1 temp 27 vdd 1.8 group datasheet]
set hv [dict create name nfet_g5v0d10v5_l0p5_w1_t27 flavour nfet_g5v0d10v5 type n l 0.5 w 1 temp 27 vdd 5.0 group datasheet]
set name [dict get $nfet name]
set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}]
set capacitances {8e-3 2.5e-16 1e-16 0.8 0.4}
set geometry [lacet::capacitance::geometry $nfet $capacitances]

# Rows of the device's plan with one capacitance for each path
proc flat {device levels} {
    lmap point [lacet::swing::plan $device] {
        concat $point [dict get $levels [lindex $point 0]]
    }
}

# Write a swing file of rows under the hash of the device's deck, changing its lines
proc swing_file {rows {change {}}} {
    set hash [lacet::runner::hash [dict get [lacet::swing::deck $::nfet] text]]
    set lines [split [lacet::swing::format_file $::nfet $hash $rows] \n]
    if {$change ne ""} {
        set lines [apply [list lines $change] $lines]
    }
    return [write_file [lacet::swing::path $::name] [join $lines \n]]
}

set levels {gate_zero 1e-15 gate_vdd 2e-15 drain_off 5e-16}

puts "plan"

test swing-plan-1 {41, 41 and 641 points, each path 1 uV past its start and on to VDD} -body {
    set plan [lacet::swing::plan $hv]
    set counts [dict create]
    foreach point $plan {
        dict incr counts [lindex $point 0]
    }
    set ends {}
    foreach kind [lacet::swing::kinds] {
        set points [lsearch -all -inline -index 0 $plan $kind]
        lappend ends [lmap value [lrange [lindex $points 0] 2 end] {format %.7g $value}] \
            [lmap value [lrange [lindex $points end] 2 end] {format %.7g $value}]
    }
    list $counts $ends
} -result {{gate_zero 41 gate_vdd 41 drain_off 641} {{1e-06 0 0} {5 0 0} {1e-06 5 0} {5 5 0} {0 1e-06 0} {0 5 0}}}

test swing-plan-2 {the steps of a path are equal} -body {
    set points [lsearch -all -inline -index 0 [lacet::swing::plan $nfet] drain_off]
    set steps [lmap left [lrange $points 0 end-1] right [lrange $points 1 end] {
        expr {[lindex $right 3] - [lindex $left 3]}
    }]
    expr {[tcl::mathfunc::max {*}$steps] - [tcl::mathfunc::min {*}$steps] < 1e-12}
} -result 1

puts "trapezoid rule"

# Steps 0.5 and 1.5 V: 0.5 (1 + 3) / 2 + 1.5 (3 + 2) / 2 = 1 + 3.75 = 4.75
test swing-trapezoid-1 {unequal steps against the hand value} -body {
    lacet::swing::trapezoid {{0 1} {0.5 3} {2 2}}
} -result 4.75

test swing-trapezoid-2 {a falling voltage fails} -body {
    lacet::swing::trapezoid {{0 1} {0.5 3} {0.4 2}}
} -returnCodes error -result {swing: trapezoid: x does not rise from 0.5 to 0.4}

test swing-trapezoid-3 {one point fails} -body {
    lacet::swing::trapezoid {{0 1}}
} -returnCodes error -result {swing: trapezoid: 1 points, at least 2 needed}

# A flat capacitance C over a path from 1 uV to 1.8 V gives C (1.8 - 1e-6)
test swing-kit-1 {each path is integrated over the voltage of the terminal that moves} -body {
    set swings [lacet::swing::kit [flat $nfet $levels]]
    lmap kind [lacet::swing::kinds] {
        format %.7g [expr {[dict get $swings $kind] / [dict get $levels $kind] / (1.8 - 1e-6)}]
    }
} -result {1 1 1}

puts "swing file"

test swing-read-1 {a file of the plan reads back} -setup fresh -body {
    set swing [lacet::swing::read [swing_file [flat $nfet $levels]]]
    list [dict get $swing device name] [llength [dict get $swing rows]]
} -cleanup clean -result {nfet_01v8_l0p15_w1_t27 723}

test swing-read-2 {a garbled capacitance fails naming its line} -setup fresh -body {
    lacet::swing::read [swing_file [flat $nfet $levels] {
        lset lines 7 [string map {1e-15 1e-15x} [lindex $lines 7]]
    }]
} -cleanup clean -returnCodes error -match glob -result {*.swing: line 8 capacitance: not a finite number: '1e-15x'}

test swing-read-3 {a missing line fails} -setup fresh -body {
    lacet::swing::read [swing_file [flat $nfet $levels] {lreplace $lines 50 50}]
} -cleanup clean -returnCodes error -match glob -result {*.swing: points: 722 points, planned 723; `lacet build swings` writes the file again}

test swing-read-4 {a missing file fails} -setup fresh -body {
    lacet::swing::read [lacet::swing::path $name]
} -cleanup clean -returnCodes error -match glob -result {*nfet_01v8_l0p15_w1_t27.swing: file: cannot be read}

test swing-read-5 {a file of another deck fails} -setup fresh -body {
    lacet::swing::read [swing_file [flat $nfet $levels] {
        lreplace $lines 0 0 "# generated by `lacet build swings` from deck hash [string repeat 0 64]"
    }]
} -cleanup clean -returnCodes error -match glob \
    -result {*.swing: deck: not the deck it was made from (hash 000000000000 recorded, * now), run make swings}

test swing-read-6 {a file without its first line fails} -setup fresh -body {
    lacet::swing::read [swing_file [flat $nfet $levels] {lrange $lines 1 end}]
} -cleanup clean -returnCodes error -match glob -result {*.swing: line 1: unparsable first line*}

test swing-read-7 {two rows out of order fail} -setup fresh -body {
    set rows [flat $nfet $levels]
    set first [lindex $rows 40]
    lset rows 40 [lindex $rows 41]
    lset rows 41 $first
    lacet::swing::read [swing_file $rows]
} -cleanup clean -returnCodes error -match glob -result {*.swing: point 40: gate_vdd 0, planned gate_zero 40}

test swing-read-8 {a negative capacitance fails} -setup fresh -body {
    set rows [flat $nfet $levels]
    lset rows 700 5 -1e-16
    lacet::swing::read [swing_file $rows]
} -cleanup clean -returnCodes error -match glob -result {*.swing: line 704 capacitance: not a positive capacitance: -1e-16}

puts "ACM swings"

# Integral of a capacitance over one node from a to b by Simpson's rule on n intervals
proc simpson {bias index kind a b n} {
    set h [expr {($b - $a) / $n}]
    set sum 0.0
    for {set k 0} {$k <= $n} {incr k} {
        lset bias $index [expr {$a + $k * $h}]
        set weight [expr {$k == 0 || $k == $n ? 1 : ($k % 2 ? 4 : 2)}]
        set value [dict get [lacet::acm::capacitances $::values $::geometry {*}$bias] $kind]
        set sum [expr {$sum + $weight * $value}]
    }
    return [expr {$sum * $h / 3.0}]
}

# The swings from the charges at the two ends against C_gg and C_dd, which
# the evaluator takes by differences of the charges at each point, integrated
# along the path; a swapped terminal, a sign or a factor of 2 lies far outside
test swing-model-1 {the ACM swings equal the integral of their own capacitances} -body {
    set swings [lacet::swing::model $nfet $values $geometry]
    set second [dict create gate_zero [simpson {0 0 0} 0 cgg 0.0 1.8 200] \
        gate_vdd [simpson {0 1.8 0} 0 cgg 0.0 1.8 200] drain_off [simpson {0 0 0} 1 cdd 0.0 1.8 200]]
    lmap kind [lacet::swing::kinds] {
        expr {[dict get $swings $kind] > 0 && abs([dict get $swings $kind] / [dict get $second $kind] - 1.0) < 1e-5}
    }
} -result {1 1 1}

# With V_G = 0 the junction and overlap alone move Q_D by
# C_j p_b / (1 - m_j) ((1 + 1.8 / 0.8)^0.6 - 1) + C_ov 1.8
# = 1.3711e-16 + 4.5e-16 = 5.8711e-16 C, and the channel, which holds a few
# 1e-21 C at V_G = 0, moves that by less than 1e-5 of it
test swing-model-2 {the drain swing of an off device against the hand value} -body {
    set swing [dict get [lacet::swing::model $nfet $values $geometry] drain_off]
    expr {abs($swing / 5.8711e-16 - 1.0) < 2e-5}
} -result 1

# 1.1 against 1, 0.9 against 1 and 0.5 against 0.4: +10, -10 and +25 %
test swing-errors-1 {each ACM swing's error against the kit, in %, with its sign} -body {
    set errors [lacet::swing::errors {gate_zero 1.0 gate_vdd 1.0 drain_off 0.4} {gate_zero 1.1 gate_vdd 0.9 drain_off 0.5}]
    lmap {kind error} $errors {format "%s %.6g" $kind $error}
} -result {{gate_zero 10} {gate_vdd -10} {drain_off 25}}

puts "worst current error on the legs"

test swing-worst-1 {the larger error is found first or last, with its bias} -body {
    set small {0.02 {1.0 1.8 0}}
    set large {-0.05 {1.8 0.9 0}}
    list [lacet::swing::worst [list $small $large]] [lacet::swing::worst [list $large $small]]
} -result {{worst_pct 5.0 at {1.8 0.9 0}} {worst_pct 5.0 at {1.8 0.9 0}}}

test swing-worst-2 {no errors fail} -body {
    lacet::swing::worst {}
} -returnCodes error -result {swing: worst: no points to judge}

# A classified point of a curve whose current is the model's times a factor
proc point {kind step vg vd vs factor above} {
    dict create kind $kind step $step vg $vg vd $vd vs $vs \
        id [expr {$factor * [lacet::acm::current $::values $vg $vd $vs]}] above $above kept 1 held 0
}

set classified [list \
    [point transfer_saturation 0 1.0 1.8 0 1.02 1] \
    [point transfer_saturation 0 1.8 1.8 0 0.96 1] \
    [point transfer_saturation 0 0.2 1.8 0 0.5 0] \
    [point transfer_saturation 0.2 1.8 1.8 0.2 0.5 1] \
    [point output_forward 1.8 1.8 0.9 0 1.03 1] \
    [point output_forward 1.8 1.8 0.1 0 0.99 1] \
    [point output_forward 1.5 1.5 0.9 0 0.5 1]]

# Errors (1 - f) / f: 1.96 % and 4.17 % on the first leg, 2.91 % and 1.01 % on the second
test swing-leg-1 {each leg takes its own curve above threshold} -body {
    lmap kind {transfer_saturation output_forward} {
        set worst [lacet::swing::leg $nfet $values $classified $kind]
        list [format %.3f [dict get $worst worst_pct]] [dict get $worst at]
    }
} -result {{4.167 {1.8 1.8 0}} {2.913 {1.8 0.9 0}}}

test swing-leg-2 {a leg with no point above threshold fails rather than giving zero} -body {
    set below [lmap point $classified {dict replace $point above 0}]
    lacet::swing::leg $nfet $values $below output_forward
} -returnCodes error -result {nfet_01v8_l0p15_w1_t27: output_forward leg: no point above threshold}

test swing-leg-3 {a sweep kind that is no leg fails} -body {
    lacet::swing::leg $nfet $values $classified output_reverse
} -returnCodes error -result {swing: output_reverse: not a leg, expected one of transfer_saturation, output_forward}

puts "figures"

# Write a whole sweep of the model's own currents, its parameter and
# capacitance fits, and a swing file of the model's own capacitances
proc model_build {} {
    set points {}
    foreach curve [lacet::sweep::plan $::nfet] {
        for {set index 0} {$index < [dict get $curve count]} {incr index} {
            set bias [lmap node {gate drain source} {
                lassign [dict get $curve $node] start step
                expr {$start + $index * $step}
            }]
            set current [lacet::acm::current $::values {*}$bias]
            lappend points [list [dict get $curve curve] [dict get $curve kind] [dict get $curve step] $index \
                {*}$bias $current $current]
        }
    }
    set sweep [write_file [lacet::sweep::path $::name] [lacet::sweep::format_file $::nfet 0 $points]]
    set text "# generated by lacet fit $::name from its sweep file, sha256 [lacet::sha256_file $sweep]\n"
    append text "device $::name\nseconds 1\n"
    foreach parameter [lacet::acm::names] value $::values {
        append text "parameter $parameter $value\n"
    }
    append text "stage joint cost 0.5 iterations 12 reason tolerance points 900\nagreement currents 10 worst_ulp 0\n"
    set params [write_file [lacet::fit::path $::name] $text]
    set cap [write_file [lacet::capacitance::path $::name] "a capacitance file\n"]
    set swing [swing_file [lmap point [lacet::swing::plan $::nfet] {
        set all [lacet::acm::capacitances $::values $::geometry {*}[lrange $point 2 4]]
        concat $point [dict get $all [expr {[lacet::swing::terminal [lindex $point 0]] ? "cdd" : "cgg"}]]
    }]]
    set text "# generated by lacet capacitance $::name from its capacitance file, sha256 [lacet::sha256_file $cap],\
its swing file, sha256 [lacet::sha256_file $swing], and its parameter file, sha256 [lacet::sha256_file $params]\n"
    append text "device $::name\nseconds 0.2\n"
    foreach fit {ac_only with_swings} {
        foreach parameter [lacet::acm::capacitance_names] value $::capacitances {
            append text "$fit parameter $parameter $value\n"
        }
        append text "$fit fit iterations 10 reason tolerance points 30\n$fit bounds none\n"
        foreach kind [lacet::capacitance::kinds] {
            append text "$fit worst $kind pct 1 vg 1.8 vd 0.18 vs 0\n"
        }
        foreach kind [lacet::swing::kinds] {
            append text "$fit swing $kind pct 0\n"
        }
    }
    write_file [lacet::capacitance::fit_path $::name] $text
}

test swing-figures-1 {a model's own files give kit and ACM swings alike and no current error} -setup fresh -body {
    model_build
    set figures [lacet::swing::figures $name]
    list [lmap kind [lacet::swing::kinds] {expr {abs([dict get $figures error_pct $kind]) < 0.01}}] \
        [lmap kind [lacet::swing::kinds] {expr {[dict get $figures acm $kind] == [dict get [lacet::swing::model $nfet $values $geometry] $kind]}}] \
        [lmap {kind worst} [dict get $figures legs] {expr {[dict get $worst worst_pct] < 1e-8}}] \
        [lrange [dict get $figures legs transfer_saturation at] 1 2] \
        [lindex [dict get $figures legs output_forward at] 0] [dict keys $figures]
} -cleanup clean -result {{1 1 1} {1 1 1} {1 1} {1.8 0.0} 1.8 {kit acm error_pct legs}}

puts "kit swings against a transient ramp (ngspice)"

# Charges of a device from slow ramps of each path, in the n-channel convention
proc ramps {device} {
    set template [file join $::here cases swing ramp.sp]
    set sign [lacet::sweep::sign $device]
    set decks {}
    foreach kind [lacet::swing::kinds] {
        lassign [lacet::swing::ends $device $kind] start end
        set fields [list MODELS [lacet::kit::model_lines] TEMP [dict get $device temp] \
            FLAVOUR [dict get $device flavour] W [dict get $device w] L [dict get $device l] \
            TIME 10n STEP 5p]
        foreach node {GATE DRAIN} index {0 1} {
            lappend fields ${node}_START [expr {$sign * [lindex $start $index]}] \
                ${node}_END [expr {$sign * [lindex $end $index]}]
        }
        set text [string map [concat {*}[lmap {key value} $fields {list "{{$key}}" $value}]] \
            [lacet::read_text $template]]
        lappend decks [dict create name "[dict get $device name] $kind" expect {gate drain} text $text]
    }
    set results [lacet::runner::run $decks]
    set charges [dict create]
    foreach kind [lacet::swing::kinds] {
        set terminal [expr {[lacet::swing::terminal $kind] ? "drain" : "gate"}]
        dict set charges $kind [expr {$sign * [dict get $results "[dict get $device name] $kind" $terminal]}]
    }
    return $charges
}

# The ramp takes 10 ns, because the off current of pfet_01v8 at
# V_DS = -1.8 V adds 1.8 % to its drain charge over 100 ns and 0.2 % over
# 10 ns. The two ways agree within 0.02 % on every other path, and the
# drain swing is a third of the gate swing, so 0.5 % holds a swapped
# terminal, a sign or a factor of 2 far outside.
test swing-ramp-1 {the AC integral of each path equals the charge of a transient ramp} -setup fresh -body {
    set names {nfet_01v8_l0p15_w1_t27 pfet_01v8_l0p15_w1_t27}
    lacet::swing::build $names
    set verdicts {}
    foreach device [lacet::devices::select $names] {
        set kit [lacet::swing::kit [dict get [lacet::swing::read [lacet::swing::path [dict get $device name]]] rows]]
        set ramp [ramps $device]
        foreach kind [lacet::swing::kinds] {
            set error [expr {[dict get $kit $kind] / [dict get $ramp $kind] - 1.0}]
            puts [format "  %s %s: AC %.5e C, ramp %.5e C, %+.3f %%" [dict get $device name] $kind \
                [dict get $kit $kind] [dict get $ramp $kind] [expr {100.0 * $error}]]
            lappend verdicts [expr {abs($error) < 0.005}]
        }
    }
    set verdicts
} -cleanup clean -result {1 1 1 1 1 1}

cleanupTests
