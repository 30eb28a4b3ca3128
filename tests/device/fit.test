package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file dirname [file normalize [info script]]]]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-fit-[pid]]
file mkdir $scratch

set truth [lacet::acm::pack {vt0 0.5 gamma 0.5 phi 0.9 is 5e-7 sigma 0.03 zeta 0.05
    lambda 0.1 theta 0.4 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.025865}]

proc point {kind index vg vd vs id {above 1} {kept 1}} {
    dict create kind $kind step 0.0 index $index vg $vg vd $vd vs $vs id $id \
        above $above kept $kept held [expr {$index % 3 == 2}]
}

# Residuals

proc residuals {models points {level 1.0} {power 2}} {
    lacet::lm::require
    lmap value [lmsolve::residuals $models $points $level $power] {format %.6g $value}
}

test fit-residual-1 {relative above threshold, natural log below} -body {
    residuals {1.1e-6 2e-9} {{1.0 1.8 0 1e-6 1 1.0} {0.3 1.8 0 1e-9 0 1.0}}
} -result {0.1 0.693147}

test fit-residual-2 {a model current of the wrong sign below threshold gets the fixed penalty times its weight} -body {
    residuals {-1e-12 1e-12} {{0.1 1.8 0 1e-12 0 0.5} {0.1 1.8 0 -1e-12 0 0.1}}
} -result {5 1}

# With a threshold of 1e-7 A and a model 5 % high, the log residual just
# below is 0.999 ln 1.05 = 0.0487414 and the relative one just above is 0.05.
test fit-residual-3 {the weighted log residual meets the relative one at the threshold} -body {
    set below [list 0.5 1.8 0 0.999e-7 0 [lacet::fit::weight 0.999e-7 1e-7]]
    set above [list 0.5 1.8 0 1.001e-7 1 [lacet::fit::weight 1.001e-7 1e-7]]
    residuals [list [expr {1.05 * 0.999e-7}] [expr {1.05 * 1.001e-7}]] [list $below $above]
} -result {0.0487414 0.05}

test fit-weight-1 {the weight below threshold is |I|/I_threshold, floored at 0.1 and capped at 1} -body {
    lmap current {0.05e-7 0.1e-7 -0.2e-7 0.999e-7 1.001e-7} {format %.4g [lacet::fit::weight $current 1e-7]}
} -result {0.1 0.1 0.2 0.999 1}

# At level 0.1 and power 8 a residual r above threshold becomes
# sign(r) (|r|/0.1)^4: 0.2 gives 16, -0.05 gives -0.0625 and 0.1 gives 1.
# Below threshold the log residual is not raised.
test fit-residual-4 {a power above 2 raises the residuals above threshold only} -body {
    residuals {1.2e-6 0.95e-6 1.1e-6 2e-9} {{1 1.8 0 1e-6 1 1.0} {1 1.8 0 1e-6 1 1.0} {1 1.8 0 1e-6 1 1.0}
        {0.3 1.8 0 1e-9 0 0.5}} 0.1 8
} -result {16 -0.0625 1 0.346574}

test fit-residual-5 {a raised residual past the cap stays finite, so its step is rejected} -body {
    residuals {11e-6} {{1 1.8 0 1e-6 1 1.0}} 0.01 256
} -result 1e+100

foreach {name models points level power message} {
    five-values {1e-6} {{1 1.8 0 1e-6 1}} 1.0 2 {point 1 is not six values: 1 1.8 0 1e-6 1}
    word {1e-6} {{1 1.8 0 abc 1 1.0}} 1.0 2 {point 1 holds a value that is not a number: 1 1.8 0 abc 1 1.0}
    zero-kit {1e-6} {{1 1.8 0 0 1 1.0}} 1.0 2 {point 1 is above threshold with a kit current of zero}
    nan-model {NaN} {{1 1.8 0 1e-6 1 1.0}} 1.0 2 {model 1 is not a finite number: NaN}
    count {1e-6 2e-6} {{1 1.8 0 1e-6 1 1.0}} 1.0 2 {2 models for 1 points}
    zero-level {1e-6} {{1 1.8 0 1e-6 1 1.0}} 0 8 {the level must be a positive number, not 0}
    low-power {1e-6} {{1 1.8 0 1e-6 1 1.0}} 1.0 1.5 {the power must be a number of at least 2, not 1.5}
} {
    test fit-residual-bad-$name "bad input to the residuals fails: $name" -body {
        residuals $models $points $level $power
    } -returnCodes error -result "lmsolve::residuals: $message"
}

test fit-thermal-1 {the thermal voltage at 27 C is 25.865 mV} -body {
    format %.6f [lacet::fit::thermal 27]
} -result 0.025865

# Hold-out rule

test fit-training-1 {held-out points and points set aside never enter the fit} -body {
    set points [list [point transfer_linear 0 1.0 0.05 0 1e-5] [point transfer_linear 1 1.1 0.05 0 2e-5] \
        [point transfer_linear 2 1.2 0.05 0 3e-5] [point transfer_linear 3 1.3 0.05 0 4e-5 1 0] \
        [point transfer_linear 4 1.4 0.05 0 5e-5] [point transfer_linear 5 1.5 0.05 0 6e-5]]
    list [lmap entry [lacet::fit::training $points transfer_linear 1e-7] {lindex $entry 0}] \
        [lmap entry [lacet::fit::held $points] {lindex $entry 0}]
} -result {{1.0 1.1 1.4} {1.2 1.5}}

test fit-training-2 {a current window keeps only points inside it} -body {
    set points [list [point transfer_linear 0 1.0 0.05 0 1e-9] [point transfer_linear 1 1.1 0.05 0 1e-6] \
        [point output_forward 3 1.1 0.05 0 1e-6]]
    lmap entry [lacet::fit::training $points transfer_linear 1e-7 1e-8 1e-5] {lindex $entry 3}
} -result 1e-6

test fit-training-3 {each training point carries its weight, 1 above threshold} -body {
    set points [list [point transfer_linear 0 1.0 0.05 0 2e-5] [point transfer_linear 1 0.4 0.05 0 3e-8 0] \
        [point transfer_linear 3 0.2 0.05 0 1e-12 0]]
    lmap entry [lacet::fit::training $points transfer_linear 1e-7] {lindex $entry 5}
} -result {1.0 0.3 0.1}

# Starting values

proc curve {slopes} {
    # a saturation curve whose ln I_D rises by the given slopes per 10 mV step
    set current 1e-12
    set result [list [list 0.0 $current]]
    set vg 0.0
    foreach slope $slopes {
        set vg [expr {$vg + 0.01}]
        set current [expr {$current * exp($slope * 0.01)}]
        lappend result [list $vg $current]
    }
    return $result
}

set device [dict create name demo temp 27 w 1 l 1]

test fit-start-1 {the steepest slope sets n, first or last among equal neighbours} -body {
    set early [lacet::fit::start $device [curve {30 25 22 20 18 15 10 5}]]
    set late [lacet::fit::start $device [curve {22 25 30 20 18 15 10 5}]]
    # n = 1/(phi_t 30) = 1.28875 in both, so gamma = 2 (n - 1) sqrt(0.8 + 4 phi_t)
    # = 0.5775 0.9505 = 0.5489
    lmap values [list $early $late] {format %.4f [lindex $values 1]}
} -result {0.5489 0.5489}

test fit-start-2 {V_T0 and I_S come where g_m/I_D falls below two thirds of the peak} -body {
    set values [lacet::fit::start $device [curve {30 25 22 21 18 15 10 5}]]
    # 2/3 of 30 is 20, first passed at the step of slope 18 (V_G = 0.05 V),
    # where I_D = 1e-12 exp(0.01 (30 + 25 + 22 + 21 + 18)) = 3.190e-12 = 3 I_S
    list [format %.2f [lindex $values 0]] [format %.4g [expr {[lindex $values 3] * 3}]]
} -result {0.05 3.19e-12}

test fit-start-3 {a curve that never rises fails naming the device} -body {
    lacet::fit::start $device {{0.0 1e-12} {0.01 1e-12}}
} -returnCodes error -match glob -result {demo: start: fewer than three rising points*}

test fit-start-4 {a curve whose g_m/I_D never falls fails} -body {
    lacet::fit::start $device [curve {30 30 30 30}]
} -returnCodes error -match glob -result {demo: start: g_m/I_D never falls*}

# A synthetic device with a known answer

test fit-stage-1 {a stage recovers I_S and theta from exact model currents} -body {
    set points {}
    foreach vg {0.9 1.1 1.3 1.5 1.7} {
        foreach vd {0.05 0.4 1.2} {
            lappend points [list $vg $vd 0.0 [lacet::acm::current $truth $vg $vd 0.0] 1 1.0]
        }
    }
    set start [lreplace $truth 3 3 8e-7]
    set start [lreplace $start 7 7 0.2]
    set result [lacet::fit::stage $device $start {is theta} $points]
    set values [dict get $result values]
    list [format %.6g [lindex $values 3]] [format %.6g [lindex $values 7]]
} -result {5e-07 0.4}

test fit-stage-2 {fewer points than parameters fails} -body {
    lacet::fit::stage $device $truth {vt0 gamma phi} [list [list 1.0 1.0 0.0 1e-5 1 1.0]]
} -returnCodes error -match glob -result {fit: stage: 1 points for 3 parameters*}

# Parameter files

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The parameter files below are read against a sweep file of a scratch build
set savedBuild [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
set ::env(LACET_BUILD) [file join $scratch reads]
file mkdir [file join $scratch reads sweeps]
set sweepHash [lindex [exec sha256sum [write reads/sweeps/demo.tsv "a sweep file\n"]] 0]

set good "# generated by lacet fit demo from its sweep file, sha256 $sweepHash\ndevice demo\nseconds 1.5\n"
foreach name [lacet::acm::names] value $truth {
    append good "parameter $name $value\n"
}
append good "stage joint cost 0.5 iterations 12 reason tolerance points 900\n"
append good "stage minimax cost 0.08 iterations 140 reason settled points 900 passes 9\n"
append good "agreement currents 19000 worst_ulp 0\n"

set goodSplit "# generated by lacet split demo from its sweep file, sha256 $sweepHash\ndevice demo\nseconds 2.5\n"
append goodSplit "split worst_pct 9.5 median_pct 2.1 kind transfer_saturation vg 1.6 vd 1.8 vs 0.6 points 160 reason count passes 12\n"
append goodSplit "agreement currents 16000 worst_ulp 0\n"

test fit-read-1 {a parameter file reads back} -body {
    set fit [lacet::fit::read [write good.params $good]]
    list [dict get $fit device] [expr {[dict get $fit values] eq $truth}] [dict get [lindex [dict get $fit stages] 0] reason]
} -result {demo 1 tolerance}

test fit-read-2 {a missing parameter fails} -body {
    lacet::fit::read [write missing.params [string map {"parameter theta 0.4\n" ""} $good]]
} -returnCodes error -match glob -result {*missing.params: theta: missing*}

test fit-read-3 {a garbled value fails naming the file and line} -body {
    lacet::fit::read [write garbled.params [string map {"parameter sigma 0.03" "parameter sigma nan"} $good]]
} -returnCodes error -match glob -result {*garbled.params: line 8 sigma: not a finite number*}

test fit-read-4 {an unknown line fails} -body {
    lacet::fit::read [write unknown.params "$good\nextra words\n"]
} -returnCodes error -match glob -result {*unknown.params: line * unparsable line*}

test fit-read-5 {a file with no stage fails} -body {
    lacet::fit::read [write nostage.params [regsub -all -line {^stage .*\n} $good ""]]
} -returnCodes error -match glob -result {*nostage.params: stage: no stage lines}

test fit-read-6 {a missing file fails} -body {
    lacet::fit::read [file join $scratch none.params]
} -returnCodes error -match glob -result {*none.params: file: cannot be read}

test fit-read-7 {a V_S-split file reads back, and one without its split line fails} -body {
    set split [lacet::fit::read_split [write good.split $goodSplit]]
    list [dict get $split split worst_pct] [dict get $split split kind] [dict get $split agreement currents] \
        [catch {lacet::fit::read_split [write nosplit.split [regsub -line {^split .*\n} $goodSplit ""]]} message] $message
} -match glob -result {9.5 transfer_saturation 16000 1 {*nosplit.split: split: missing}}

test fit-read-8 {a garbled V_S-split figure fails naming the file and line} -body {
    lacet::fit::read_split [write badsplit.split [string map {"worst_pct 9.5" "worst_pct high"} $goodSplit]]
} -returnCodes error -match glob -result {*badsplit.split: line 4 worst_pct: not a finite number*}

test fit-read-12 {a split line in a parameter file, or a parameter in a split file, fails} -body {
    list [catch {lacet::fit::read [write mixed.params $good[lindex [split $goodSplit \n] 3]\n]} first] $first \
        [catch {lacet::fit::read_split [write mixed.split "${goodSplit}parameter vt0 0.5\n"]} second] $second
} -match glob -result {1 {*mixed.params: split: a parameter file holds no split line} 1 {*mixed.split: split: a split file holds no parameter or stage line}}

test fit-read-9 {a minimax stage line without its pass count fails} -body {
    lacet::fit::read [write nopasses.params [string map {" passes 9" ""} $good]]
} -returnCodes error -match glob -result {*nopasses.params: line 20: unparsable line: stage minimax*}

test fit-read-11 {a file whose two evaluators differed fails} -body {
    lacet::fit::read [write differed.params [string map {"worst_ulp 0" "worst_ulp 3"} $good]]
} -returnCodes error -match glob -result {*differed.params: line 21: the two evaluators differed*}

test fit-read-10 {stage keys out of order fail} -body {
    lacet::fit::read [write order.params [string map {"cost 0.5 iterations 12" "iterations 12 cost 0.5"} $good]]
} -returnCodes error -match glob -result {*order.params: line 19: unparsable line*}

test fit-read-13 {a parameter or split file whose sweep file changed since the fit fails naming both} -setup {
    write reads/sweeps/demo.tsv "a sweep file run again\n"
} -body {
    list [catch {lacet::fit::read [write stale.params $good]} first] $first \
        [catch {lacet::fit::read_split [write stale.split $goodSplit]} second] $second
} -cleanup {
    write reads/sweeps/demo.tsv "a sweep file\n"
} -match glob -result [list 1 "$scratch/stale.params: $scratch/reads/sweeps/demo.tsv: not the file it was made from\
(sha256 * recorded, * now), run make devices" 1 "$scratch/stale.split: $scratch/reads/sweeps/demo.tsv: not the file it\
was made from (sha256 * recorded, * now), run make splits"]

test fit-read-14 {a parameter file without its generated line, or made for another DEVICE, fails} -body {
    list [catch {lacet::fit::read [write bare.params [join [lrange [split $good \n] 1 end] \n]]} first] $first \
        [catch {lacet::fit::read [write other.params [string map {"device demo" "device other"} $good]]} second] $second
} -result [list 1 "$scratch/bare.params: line 1: unparsable first line, which records the sweep file's hash: device demo" \
    1 "$scratch/other.params: device: names other, its first line demo"]

if {[llength $savedBuild]} {
    set ::env(LACET_BUILD) [lindex $savedBuild 0]
} else {
    unset ::env(LACET_BUILD)
}

# Minimax on a straight line, I = vt0 + sigma V_G, through (0, 1), (2, 1)
# and (4, 2). Its minimax answer of the relative errors is vt0 = 0.8,
# sigma = 0.2 with errors -0.2, +0.2, -0.2. Least squares gives
# vt0 = 0.8889, sigma = 0.1667 and a worst error of 0.2222.

proc line {values biases} {
    lassign $values intercept - - - slope
    lmap bias $biases {expr {$intercept + $slope * [lindex $bias 0]}}
}

# A point at V_G = 10 V whose model is theta alone and whose kit current
# of 1000 A is out of reach at theta's bound of 5
proc line_and_far {values biases} {
    lassign $values intercept - - - slope - - theta
    lmap bias $biases {
        expr {[lindex $bias 0] == 10 ? $theta : $intercept + $slope * [lindex $bias 0]}
    }
}

set linePoints {{0 0 0 1 1 1.0} {2 0 0 1 1 1.0} {4 0 0 2 1 1.0}}
set lineStart [lreplace [lreplace $truth 0 0 1.0] 4 4 0.05]

proc with_evaluator {command script} {
    set saved $lacet::fit::evaluator
    set lacet::fit::evaluator $command
    try {
        uplevel 1 $script
    } finally {
        set lacet::fit::evaluator $saved
    }
}

proc summary {result points} {
    set values [dict get $result values]
    list [format %.3f [lindex $values 0]] [format %.3f [lindex $values 4]] \
        [format %.3f [lacet::fit::worst_above $values $points]]
}

test fit-minimax-1 {the minimax stage finds the line with the least worst error} -body {
    with_evaluator line {
        summary [lacet::fit::minimax $device $lineStart {vt0 sigma} $linePoints] $linePoints
    }
} -result {0.800 0.200 0.200}

test fit-minimax-2 {least squares on the same line has a worst error 11 % higher} -body {
    with_evaluator line {
        summary [lacet::fit::stage $device $lineStart {vt0 sigma} $linePoints] $linePoints
    }
} -result {0.889 0.167 0.222}

test fit-minimax-3 {a point below threshold with a large log error leaves the answer above threshold} -body {
    set points [concat $linePoints {{10 0 0 1000 0 0.1}}]
    # theta stops at its bound of 5, 0.1 ln(5/1000) = -0.53 below threshold
    with_evaluator line_and_far {
        set result [lacet::fit::minimax $device $lineStart {vt0 sigma theta} $points]
        concat [summary $result $linePoints] [format %.3f [lindex [dict get $result values] 7]]
    }
} -result {0.800 0.200 0.200 5.000}

test fit-minimax-8 {the far point leaves the answer at its weight 0.1, 0.5 and 0.99 alike} -body {
    with_evaluator line_and_far {
        lmap weight {0.1 0.5 0.99} {
            set points [concat $linePoints [list [list 10 0 0 1000 0 $weight]]]
            summary [lacet::fit::minimax $device $lineStart {vt0 sigma theta} $points] $linePoints
        }
    }
} -result {{0.800 0.200 0.200} {0.800 0.200 0.200} {0.800 0.200 0.200}}

# I = vt0 with kit currents of 1.0 and 1.5 A above threshold has its
# minimax answer at 1.2 A, 20 % from each. A point below threshold at 0.3 A
# and weight 1 pulls vt0 down in the least-squares term beside the power
# norm, by less than 0.1 %.
proc constant {values biases} {
    lmap bias $biases {lindex $values 0}
}

test fit-minimax-9 {a point below threshold that shares the parameter moves the answer by less than 0.1 %} -body {
    with_evaluator constant {
        set points {{0 0 0 1.0 1 1.0} {1 0 0 1.5 1 1.0} {2 0 0 0.3 0 1.0}}
        set result [lacet::fit::minimax $device [lreplace $truth 0 0 1.0] {vt0} $points]
    }
    set value [lindex [dict get $result values] 0]
    list [expr {abs($value - 1.2) < 0.0012}] [format %.3f $value]
} -result {1 1.200}

test fit-minimax-4 {the stage reports its passes, iterations and stop reason} -body {
    with_evaluator line {
        set result [lacet::fit::minimax $device $lineStart {vt0 sigma} $linePoints]
    }
    list [dict get $result reason] [expr {[dict get $result passes] <= $lacet::fit::passes}] \
        [expr {[dict get $result iterations] > 0}]
} -result {settled 1 1}

test fit-minimax-5 {a pass count of one ends on the count} -body {
    set saved $lacet::fit::passes
    set lacet::fit::passes 1
    with_evaluator line {
        set result [lacet::fit::minimax $device $lineStart {vt0 sigma} $linePoints]
    }
    set lacet::fit::passes $saved
    list [dict get $result reason] [dict get $result passes]
} -result {count 1}

test fit-minimax-6 {no point above threshold fails} -body {
    with_evaluator line {
        lacet::fit::minimax $device $lineStart {vt0 sigma} {{0 0 0 1 0 1.0} {2 0 0 1 0 0.1}}
    }
} -returnCodes error -result {fit: minimax: no training point above threshold}

# Each history is compared with its value five passes back: 0.09 % is
# settled and 0.11 % is not, in either direction, and a history of five
# values or fewer never is.
test fit-settled-1 {the worst settles on a change of at most 0.1 % over five passes} -body {
    lmap history {
        {0.3 0.2 0.1000 0.1 0.1 0.1 0.1 0.10009}
        {0.3 0.2 0.1000 0.1 0.1 0.1 0.1 0.10011}
        {0.3 0.2 0.10011 0.1 0.1 0.1 0.1 0.1000}
        {0.3 0.2 0.10009 0.1 0.1 0.1 0.1 0.1000}
        {0.1 0.1 0.1 0.1 0.1}
        {0.2 0.1 0.1 0.1 0.1 0.1}
    } {lacet::fit::settled $history}
} -result {1 0 0 1 0 0}

# A stage that gives three scripted sets in turn, of worst errors 0.25,
# 0.20 and 0.22 on the line, so the minimax must keep the second
proc scripted_stage {args} {
    set values [lindex $::script [expr {$::call % 3}]]
    incr ::call
    dict create values $values iterations 1
}

test fit-minimax-10 {the best pass is kept, not the last} -setup {
    rename lacet::fit::stage saved_stage
    rename scripted_stage lacet::fit::stage
    set ::call 0
    set ::script [list [lreplace [lreplace $truth 0 0 0.75] 4 4 0.2] [lreplace [lreplace $truth 0 0 0.8] 4 4 0.2] \
        [lreplace [lreplace $truth 0 0 0.78] 4 4 0.2]]
    set savedPasses $lacet::fit::passes
    set lacet::fit::passes 3
} -body {
    with_evaluator line {
        summary [lacet::fit::minimax $device $lineStart {vt0 sigma} $linePoints] $linePoints
    }
} -cleanup {
    set lacet::fit::passes $savedPasses
    rename lacet::fit::stage scripted_stage
    rename saved_stage lacet::fit::stage
} -result {0.800 0.200 0.200}

test fit-worst-1 {the worst error above threshold is the largest in either order} -body {
    set points {{0 0 0 1 1 1.0} {2 0 0 1 1 1.0} {4 0 0 1 1 1.0} {6 0 0 100 0 1.0}}
    with_evaluator line {
        list [format %.3f [lacet::fit::worst_above $lineStart $points]] \
            [format %.3f [lacet::fit::worst_above $lineStart [lreverse $points]]]
    }
} -result {0.200 0.200}

# Agreement of the fast evaluator with the Tcl one

proc next_up {value} {
    binary scan [binary format d $value] w bits
    binary scan [binary format w [expr {$bits + 1}]] d result
    return $result
}

set agreementPoints {{1.2 1.8 0} {0.3 0.05 0} {0.9 0.2 0.6}}

test fit-agreement-1 {the two evaluators agree to the bit, and the points are counted} -body {
    lacet::lm::require
    lacet::fit::agreement demo $truth $agreementPoints
} -result 3

test fit-agreement-2 {a current one ulp away fails naming the DEVICE and the point} -body {
    lacet::fit::compare demo {1e-6 2e-9} [list 1e-6 [next_up 2e-9]] {{1.2 1.8 0} {0.3 0.05 0}}
} -returnCodes error -result {demo: agreement: the fast evaluator differs from the Tcl one by 1 ulp at V_G = 0.3 V, V_D = 0.05 V, V_S = 0 V}

test fit-agreement-3 {the larger of two differences is named, first or last} -body {
    set far [next_up [next_up [next_up 1e-6]]]
    set near [next_up 2e-9]
    list [catch {lacet::fit::compare demo [list 1e-6 2e-9] [list $far $near] {{1.2 1.8 0} {0.3 0.05 0}}} first] $first \
        [catch {lacet::fit::compare demo [list 2e-9 1e-6] [list $near $far] {{0.3 0.05 0} {1.2 1.8 0}}} last] $last
} -result {1 {demo: agreement: the fast evaluator differs from the Tcl one by 3 ulp at V_G = 1.2 V, V_D = 1.8 V, V_S = 0 V} 1 {demo: agreement: the fast evaluator differs from the Tcl one by 3 ulp at V_G = 1.2 V, V_D = 1.8 V, V_S = 0 V}}

test fit-agreement-4 {current lists of unequal length fail} -body {
    lacet::fit::compare demo {1e-6} {1e-6 2e-9} {{1.2 1.8 0} {0.3 0.05 0}}
} -returnCodes error -result {demo: agreement: 1 fast and 2 Tcl currents for 2 points}

test fit-agreement-5 {a current that is not a number fails} -body {
    lacet::fit::compare demo {1e-6 abc} {1e-6 2e-9} {{1.2 1.8 0} {0.3 0.05 0}}
} -returnCodes error -result {demo: agreement: not a number: 'abc'}

test fit-agreement-6 {signed zeros are the same current, and a step across zero counts both sides} -body {
    list [lacet::fit::ulps demo -0.0 0.0] [lacet::fit::ulps demo [next_up 0.0] -[next_up 0.0]]
} -result {0 2}

# V_S split

proc sweep_points {device} {
    set points {}
    foreach curve [lacet::sweep::plan $device] {
        for {set index 0} {$index < [dict get $curve count]} {incr index} {
            lappend points [dict create kind [dict get $curve kind] step [dict get $curve step] index $index \
                vg 1.0 vd 0.5 vs [dict get $curve step] id [expr {$index < 10 ? 1e-9 : 1e-5}] \
                above [expr {$index >= 10}] kept 1 held [expr {$index % 3 == 2}]]
        }
    }
    return $points
}

set lowVoltage [dict create name nfet_01v8_l4_w1_t27 flavour nfet_01v8 type n l 4 w 1 temp 27 vdd 1.8]
set highVoltage [dict create name nfet_g5v0d10v5_l4_w1_t27 flavour nfet_g5v0d10v5 type n l 4 w 1 temp 27 vdd 5.0]

test fit-split-1 {the split fits V_S = 0, 0.4 and 0.8 V and judges 0.2 and 0.6 V} -body {
    dict map {key steps} [lacet::fit::split_steps $lowVoltage [sweep_points $lowVoltage]] {
        lmap step $steps {format %.4g $step}
    }
} -result {fitted {0 0.4 0.8} judged {0.2 0.6}}

test fit-split-2 {the 5 V device scales its V_S steps by 5/1.8} -body {
    dict map {key steps} [lacet::fit::split_steps $highVoltage [sweep_points $highVoltage]] {
        lmap step $steps {format %.4g $step}
    }
} -result {fitted {0 1.111 2.222} judged {0.5556 1.667}}

test fit-split-3 {the split leaves out both transfer kinds at the judged steps and keeps the output curves} -body {
    set points [sweep_points $lowVoltage]
    set kept [lacet::fit::without_steps $points {0.2 0.6}]
    set counts {}
    foreach point $kept {
        dict incr counts "[dict get $point kind] [format %g [dict get $point step]]"
    }
    list [dict size $counts] [dict exists $counts "transfer_linear 0.2"] \
        [dict exists $counts "transfer_saturation 0.6"] [dict get $counts "output_reverse 0.6"]
} -result {16 0 0 90}

test fit-split-4 {the judged points are every point above threshold at the judged steps, held out or not} -body {
    set judged [lacet::fit::judged_steps [sweep_points $lowVoltage] {0.2 0.6}]
    list [llength $judged] [lsort -unique [lmap point $judged {lindex $point 5}]] \
        [lsort -unique [lmap point $judged {lindex $point 2}]]
} -result {324 {transfer_linear transfer_saturation} {0.2 0.6}}

test fit-split-6 {a sweep without the linear curve at V_S = 0.4 V fails naming the kind} -body {
    set points [lmap point [sweep_points $lowVoltage] {
        if {[dict get $point kind] eq "transfer_linear" && abs([dict get $point step] - 0.4) < 1e-9} continue
        set point
    }]
    lacet::fit::split_steps $lowVoltage $points
} -returnCodes error -match glob -result {*/sweeps/nfet_01v8_l4_w1_t27.tsv: V_S steps: no transfer_linear curve at V_S = 0.4 V}

test fit-split-5 {a sweep without the saturation curve at V_S = 0.6 V fails naming the file} -body {
    set points [lmap point [sweep_points $lowVoltage] {
        if {[dict get $point kind] eq "transfer_saturation" && abs([dict get $point step] - 0.6) < 1e-9} continue
        set point
    }]
    lacet::fit::split_steps $lowVoltage $points
} -returnCodes error -match glob -result {*/sweeps/nfet_01v8_l4_w1_t27.tsv: V_S steps: no transfer_saturation curve at V_S = 0.6 V}

# Device names on the command

# The sweep file of the 4 um nfet is written with the device line of the 0.15 um one.
test fit-device-1 {a sweep file whose device line names another DEVICE fails} -setup {
    set savedBuild [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
    set ::env(LACET_BUILD) [file join $scratch build]
    set short [dict create name nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n \
        l 0.15 w 1 temp 27 vdd 1.8 group datasheet]
    set path [lacet::sweep::path nfet_01v8_l4_w1_t27]
    file mkdir [file dirname $path]
    set channel [open $path w]
    set points {}
    foreach curve [lacet::sweep::plan $short] {
        for {set index 0} {$index < [dict get $curve count]} {incr index} {
            lappend points [list [dict get $curve curve] [dict get $curve kind] [dict get $curve step] \
                $index 0.9 0.9 0.0 1e-6 1e-6]
        }
    }
    puts -nonewline $channel [lacet::sweep::format_file $short 0123abcd $points]
    close $channel
} -body {
    list [catch {lacet::fit::device nfet_01v8_l4_w1_t27} message] $message \
        [file exists [lacet::fit::path nfet_01v8_l4_w1_t27]]
} -cleanup {
    if {[llength $savedBuild]} {
        set ::env(LACET_BUILD) [lindex $savedBuild 0]
    } else {
        unset ::env(LACET_BUILD)
    }
} -result [list 1 "$scratch/build/sweeps/nfet_01v8_l4_w1_t27.tsv: device: names nfet_01v8_l0p15_w1_t27, not nfet_01v8_l4_w1_t27" 0]

test fit-device-2 {a path in place of a DEVICE name fails before any file is read} -body {
    lacet::fit::device ../other/nfet_01v8_l4_w1_t27
} -returnCodes error -result {device: ../other/nfet_01v8_l4_w1_t27: not a device name (FLAVOUR_lL_wW_tT)}

test fit-device-3 {a DEVICE name outside the set fails} -body {
    lacet::fit::device nfet_01v8_l2_w1_t27
} -returnCodes error -result {device: nfet_01v8_l2_w1_t27: is not in the device set (`lacet devices` lists it)}

# Answer the fit stages at once with a fixed result
proc fixed_run {device classified} {
    dict create device $device values $::truth compared 0 stages [list [dict create name start] \
        [dict create name minimax cost 0.08 iterations 140 reason settled points 900 passes 9]]
}

test fit-device-4 {the parameter file records the seconds the fit took} -setup {
    set savedBuild [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
    set ::env(LACET_BUILD) [file join $scratch timed]
    set short [dict create name nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n \
        l 0.15 w 1 temp 27 vdd 1.8 group datasheet]
    set path [lacet::sweep::path nfet_01v8_l0p15_w1_t27]
    file mkdir [file dirname $path]
    set points {}
    foreach curve [lacet::sweep::plan $short] {
        for {set index 0} {$index < [dict get $curve count]} {incr index} {
            lappend points [list [dict get $curve curve] [dict get $curve kind] [dict get $curve step] \
                $index 0.9 0.9 0.0 1e-6 1e-6]
        }
    }
    set channel [open $path w]
    puts -nonewline $channel [lacet::sweep::format_file $short 0123abcd $points]
    close $channel
    rename lacet::fit::run saved_run
    rename fixed_run lacet::fit::run
} -body {
    set started [clock milliseconds]
    set fit [lacet::fit::read [lacet::fit::device nfet_01v8_l0p15_w1_t27]]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    set seconds [dict get $fit seconds]
    list [expr {$seconds >= 0.0}] [expr {$seconds <= $elapsed}]
} -cleanup {
    rename lacet::fit::run fixed_run
    rename saved_run lacet::fit::run
    if {[llength $savedBuild]} {
        set ::env(LACET_BUILD) [lindex $savedBuild 0]
    } else {
        unset ::env(LACET_BUILD)
    }
} -result {1 1}

file delete -force $scratch
cleanupTests
