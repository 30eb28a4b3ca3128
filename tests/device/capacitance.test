package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-capacitance-[pid]]
set saved [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]

set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}]
set nfet [dict create name nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n l 0.15 w 1 temp 27 vdd 1.8]
set truth {8e-3 2.5e-16 1e-16 0.8 0.4}

proc use_build {} {
    file delete -force $::scratch
    file mkdir [file join $::scratch sweeps]
    set ::env(LACET_BUILD) $::scratch
}

proc restore {} {
    file delete -force $::scratch
    if {[llength $::saved]} {
        set ::env(LACET_BUILD) [lindex $::saved 0]
    } else {
        unset -nocomplain ::env(LACET_BUILD)
    }
}

# Rows of the device's plan whose capacitances are the model's at a set
proc modelled {capacitances} {
    set geometry [lacet::capacitance::geometry $::nfet $capacitances]
    lmap point [lacet::capacitance::plan $::nfet] {
        concat $point [lacet::capacitance::model $::values $geometry $point]
    }
}

proc write_file {rows {device ""}} {
    if {$device eq ""} {
        set device [lacet::sweep::device_line $::nfet]
    }
    set lines [list "# test file" $device [join {vg vd vs cgg cgd cgs cdb csb} \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    set path [lacet::capacitance::path nfet_01v8_l0p15_w1_t27]
    set channel [open $path w]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    return $path
}

puts "plan and file"

test capacitance-plan-1 {30 points, none at V_DS = 0, scaled with VDD} -body {
    set plan [lacet::capacitance::plan $nfet]
    set zero 0
    foreach point $plan {
        lassign $point vg vd vs
        if {$vd == $vs} {
            incr zero
        }
    }
    list [llength $plan] $zero [lindex $plan end]
} -result {30 0 {1.8 1.8 0.45}}

test capacitance-read-1 {a file of the plan reads back} -setup use_build -body {
    set path [write_file [modelled $truth]]
    llength [dict get [lacet::capacitance::read $path] rows]
} -cleanup restore -result 30

test capacitance-read-2 {a garbled capacitance fails naming its line} -setup use_build -body {
    set rows [modelled $truth]
    lset rows 4 5 abc
    lacet::capacitance::read [write_file $rows]
} -cleanup restore -returnCodes error -match glob -result {*line 8 cgs: not a finite number*}

test capacitance-read-3 {a missing point fails} -setup use_build -body {
    lacet::capacitance::read [write_file [lrange [modelled $truth] 0 end-1]]
} -cleanup restore -returnCodes error -match glob -result {*points: 29 points, planned 30; `lacet build capacitances` writes the file again}

test capacitance-read-4 {a bias off the plan fails} -setup use_build -body {
    set rows [modelled $truth]
    lset rows 2 1 0.95
    lacet::capacitance::read [write_file $rows]
} -cleanup restore -returnCodes error -match glob -result {*point 2 vd: 0.95 V, planned 1.8 V}

test capacitance-read-5 {a negative capacitance fails} -setup use_build -body {
    set rows [modelled $truth]
    lset rows 0 4 -1e-16
    lacet::capacitance::read [write_file $rows]
} -cleanup restore -returnCodes error -match glob -result {*point 0 cgd: not a positive capacitance: -1e-16}

test capacitance-read-6 {a file without its device line fails} -setup use_build -body {
    lacet::capacitance::read [write_file [modelled $truth] "# no device"]
} -cleanup restore -returnCodes error -match glob -result {*device: no '# device' line}

test capacitance-read-7 {a missing file fails} -setup use_build -body {
    lacet::capacitance::read [lacet::capacitance::path nfet_01v8_l0p15_w1_t27]
} -cleanup restore -returnCodes error -match glob -result {*nfet_01v8_l0p15_w1_t27.cap*}

puts "worst error"

test capacitance-worst-1 {the larger error is found first or last, with its bias} -body {
    set rows {{0.9 1.8 0 1 1 1 1 1} {1.8 0.18 0 1 1 1 1 1}}
    set small {0.01 -0.02 0.0 0.0 0.0}
    set large {-0.03 0.01 0.0 0.0 0.0}
    list [dict get [lacet::capacitance::worst $rows [list $small $large]] cgg] \
        [dict get [lacet::capacitance::worst [lreverse $rows] [list $large $small]] cgg] \
        [dict get [lacet::capacitance::worst $rows [list $small $large]] cgd]
} -result {{worst_pct 3.0 at {1.8 0.18 0}} {worst_pct 3.0 at {1.8 0.18 0}} {worst_pct 2.0 at {0.9 1.8 0}}}

test capacitance-worst-2 {no rows fail} -body {
    lacet::capacitance::worst {} {}
} -returnCodes error -result {capacitances: cgg: no points to judge}

puts "fit"

test capacitance-fit-1 {the fit finds a known set from the model's own capacitances} -body {
    set rows [modelled $truth]
    set result [lacet::capacitance::fit $nfet $values $rows]
    set found [dict get $result capacitances]
    set figures [lacet::capacitance::worst $rows [lacet::capacitance::errors $values \
        [lacet::capacitance::geometry $nfet $found] $rows]]
    set worst [tcl::mathfunc::max {*}[lmap {kind figure} $figures {dict get $figure worst_pct}]]
    list [expr {$worst < 1e-4}] [lmap value $found expected $truth {expr {abs($value - $expected) < 1e-4 * $expected}}]
} -result {1 {1 1 1 1 1}}

test capacitance-fit-3 {a second fit in the same process gives the same set} -body {
    set rows [modelled {9e-3 2e-16 1.5e-16 0.7 0.3}]
    set first [dict get [lacet::capacitance::fit $nfet $values $rows] capacitances]
    set second [dict get [lacet::capacitance::fit $nfet $values $rows] capacitances]
    list [expr {$first eq $second}] $lacet::capacitance::grading
} -result {1 {0.05 0.95}}

test capacitance-fit-2 {the residuals of the fit equal the errors of the whole model} -body {
    set rows [modelled $truth]
    set unit [lacet::capacitance::geometry $nfet {1.0 0.0 0.0 1.0 0.5}]
    set intrinsic [lmap row $rows {lacet::capacitance::model $values $unit $row}]
    set trial {9e-3 2e-16 1.5e-16 0.7 0.3}
    lassign $trial cox cov cj pb mj
    set fast [lacet::capacitance::residuals $rows $intrinsic \
        [list [expr {log($cox)}] [expr {log($cov)}] [expr {log($cj)}] [expr {log($pb)}] $mj]]
    set whole [concat {*}[lacet::capacitance::errors $values [lacet::capacitance::geometry $nfet $trial] $rows]]
    set worst 0.0
    foreach a $fast b $whole {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 1e-6}
} -result 1

# With C'ox = 1 and overlap and junction at 1e-30, one row whose intrinsic
# parts are 1.2, 0.95, 1.1, 1.05 and 0.9 against 1 gives the residuals 0.2,
# -0.05, 0.1, 0.05 and -0.1. At level 0.1 and power 8 each becomes
# sign(r) (|r|/0.1)^4: 16, -0.0625, 1, 0.0625 and -1.
test capacitance-raised-1 {the power-norm passes raise each residual, keeping its sign} -body {
    set tiny [expr {log(1e-30)}]
    set raised [lacet::capacitance::raised {{0.9 1.8 0 1 1 1 1 1}} {{1.2 0.95 1.1 1.05 0.9}} {} 0.1 8 \
        [list 0.0 $tiny $tiny 0.0 0.5]]
    lmap value $raised {format %.6g $value}
} -result {16 -0.0625 1 0.0625 -1}

# nfet_01v8 at W = 1 um, C'ox = 8 fF/um^2, I_S = 2 uA, phi_t = 25.8 mV,
# zeta = 0.5 and n at pinch-off for V_S = 0 of 1 + 0.7 / (2 sqrt(0.85 + 4 x 0.0258))
# = 1.358490:
#   v_lim = 2 x 2e-6 / (1e-6 x 1.358490 x 8e-3 x 0.0258 x 0.5) = 2.8531e4 m/s
test capacitance-velocity-1 {v_lim from zeta and C'ox against the hand value} -body {
    format %.5g [lacet::capacitance::velocity $nfet $values 8e-3]
} -result 28531

puts "charge swings"

# Vector of the fit from a capacitance set
proc logs {capacitances} {
    lassign $capacitances cox cov cj pb mj
    list [expr {log($cox)}] [expr {log($cov)}] [expr {log($cj)}] [expr {log($pb)}] $mj
}

# Swings of the model's own capacitance set, scaled by a factor
proc own_swings {capacitances {factor 1.0}} {
    set swings [lacet::swing::model $::nfet $::values [lacet::capacitance::geometry $::nfet $capacitances]]
    dict map {kind charge} $swings {expr {$factor * $charge}}
}

# With C'ox and C_j at 1e-30 the only capacitance is the overlap of
# 0.25 fF a side. The gate sees both sides at every bias, so each gate
# swing is 2 x 2.5e-16 x 1.8 = 9e-16 C, and the drain of the off device
# sees its own side alone, 2.5e-16 x 1.8 = 4.5e-16 C.
test capacitance-swing-1 {the swings of a constant overlap against the hand value} -body {
    set terms [lacet::capacitance::swing_terms $nfet $values [own_swings $truth]]
    set swings [lacet::capacitance::swings $terms [logs {1e-30 2.5e-16 1e-30 0.8 0.4}]]
    lmap kind [lacet::swing::kinds] {format %.6g [dict get $swings $kind]}
} -result {9e-16 9e-16 4.5e-16}

# The same set against kit swings of 1, 0.8 and 0.36 fC at weight 2:
# 2 (0.9 - 1) / 1 = -0.2, 2 (0.9 - 0.8) / 0.8 = 0.25 and
# 2 (0.45 - 0.36) / 0.36 = 0.5, after the five residuals of the AC point
test capacitance-swing-2 {each swing residual is its weighted relative error, after the AC points} -body {
    set terms [lacet::capacitance::swing_terms $nfet $values {gate_zero 1e-15 gate_vdd 8e-16 drain_off 3.6e-16}]
    set residuals [lacet::capacitance::combined {{0.9 1.8 0 1 1 1 1 1}} {{1.2 0.95 1.1 1.05 0.9}} \
        [dict create weight 2.0 terms $terms] [logs {1e-30 2.5e-16 1e-30 0.8 0.4}]]
    list [llength $residuals] [lmap value [lrange $residuals 5 end] {format %.6g $value}]
} -result {8 {-0.2 0.25 0.5}}

test capacitance-swing-3 {the swings of the fit equal the evaluator's charges at another set} -body {
    set trial {9e-3 2e-16 1.5e-16 0.7 0.3}
    set terms [lacet::capacitance::swing_terms $nfet $values [own_swings $truth]]
    set fast [lacet::capacitance::swings $terms [logs $trial]]
    set whole [own_swings $trial]
    lmap kind [lacet::swing::kinds] {expr {abs([dict get $fast $kind] / [dict get $whole $kind] - 1.0) < 1e-9}}
} -result {1 1 1}

test capacitance-fit-4 {the fit with the swings finds a known set from the model's own capacitances and swings} -body {
    set swing [dict create weight 2.0 terms [lacet::capacitance::swing_terms $nfet $values [own_swings $truth]]]
    set found [dict get [lacet::capacitance::fit $nfet $values [modelled $truth] $swing {9e-3 2e-16 1.5e-16 0.7 0.3}] capacitances]
    lmap value $found expected $truth {expr {abs($value - $expected) < 1e-4 * $expected}}
} -result {1 1 1 1 1}

# With kit swings 10 % above the model's own, the AC-only fit lands on the
# AC points and misses every swing by 9.1 %; the fit with the swings gives
# up some AC error for less swing error.
test capacitance-fit-5 {swings off the AC points pull the fit with the swings toward them} -body {
    set rows [modelled $truth]
    set kit [own_swings $truth 1.1]
    set ac [dict get [lacet::capacitance::fit $nfet $values $rows] capacitances]
    set swing [dict create weight 2.0 terms [lacet::capacitance::swing_terms $nfet $values $kit]]
    set with [dict get [lacet::capacitance::fit $nfet $values $rows $swing $ac] capacitances]
    set figures {}
    foreach found [list $ac $with] {
        set geometry [lacet::capacitance::geometry $nfet $found]
        set acWorst [tcl::mathfunc::max {*}[lmap value [concat {*}[lacet::capacitance::errors $values $geometry $rows]] {expr {abs($value)}}]]
        set swingWorst [tcl::mathfunc::max {*}[lmap {kind error} [lacet::swing::errors $kit [own_swings $found]] {expr {abs($error)}}]]
        lappend figures [expr {100.0 * $acWorst}] $swingWorst
    }
    lassign $figures acAc acSwing withAc withSwing
    puts [format "  AC-only: AC %.2f %%, swing %.2f %%; with the swings: AC %.2f %%, swing %.2f %%" $acAc $acSwing $withAc $withSwing]
    list [expr {$acAc < 0.01}] [expr {abs($acSwing - 100.0 / 11.0) < 0.01}] [expr {$withSwing < $acSwing - 1.0}] [expr {$withAc > $acAc}]
} -result {1 1 1 1}

puts "choice of the kept fit"

# Figures of one DEVICE: the swing errors in % of each fit
proc both {acOnly withSwings} {
    set result [dict create]
    foreach fit {ac_only with_swings} errors [list $acOnly $withSwings] {
        foreach kind [lacet::swing::kinds] error $errors {
            dict set result $fit swing $kind pct $error
        }
    }
    return $result
}

test capacitance-choose-1 {the fit with the lower worst swing error is kept, in either DEVICE order} -body {
    set first [both {1 -2 30} {1 -2 25}]
    set second [both {-50 3 4} {-20 3 4}]
    set forward [lacet::capacitance::choose [dict create a $first b $second]]
    set backward [lacet::capacitance::choose [dict create b $second a $first]]
    list [dict get $forward kept] [expr {$forward eq $backward}] [dict get $forward reason]
} -result {with_swings 1 {its worst charge-swing error over the 2 DEVICEs is 25.00 % (a, drain_off), below the AC-only fit's 50.00 % (b, gate_zero)}}

test capacitance-choose-2 {the AC-only fit is kept when the swings fit is the worse, in either DEVICE order} -body {
    set first [both {1 -2 25} {1 -2 30}]
    set second [both {-20 3 4} {-50 3 4}]
    set forward [lacet::capacitance::choose [dict create a $first b $second]]
    set backward [lacet::capacitance::choose [dict create b $second a $first]]
    list [dict get $forward kept] [expr {$forward eq $backward}] [dict get $forward reason]
} -result {ac_only 1 {the fit with the swings does not lower the worst charge-swing error over the 2 DEVICEs: 50.00 % (b, gate_zero) against 25.00 % (a, drain_off) AC only}}

test capacitance-choose-3 {a tie keeps the AC-only fit} -body {
    dict get [lacet::capacitance::choose [dict create a [both {1 -2 30} {-30 1 2}]]] kept
} -result ac_only

test capacitance-choose-5 {the kept setting must be the choice of the figures} -setup {
    set keep $lacet::capacitance::kept
} -body {
    set figures [dict create a [both {1 -2 30} {1 -2 25}] b [both {-50 3 4} {-20 3 4}]]
    set lacet::capacitance::kept with_swings
    set agreed [dict get [lacet::capacitance::check_kept $figures] kept]
    set lacet::capacitance::kept ac_only
    list $agreed [catch {lacet::capacitance::check_kept $figures} message] $message
} -cleanup {
    set lacet::capacitance::kept $keep
} -match glob -result {with_swings 1 {capacitances: kept: the figures keep with_swings (its worst *), but ::lacet::capacitance::kept names ac_only; set it and run make capacitances}}

test capacitance-choose-4 {no DEVICE fails} -body {
    lacet::capacitance::choose {}
} -returnCodes error -result {capacitances: choice: no DEVICE to judge}

puts "fit file"

# Write a fit file under the line that records its three inputs, each
# written first when it is not there
proc write_fit {lines {first ""}} {
    set name nfet_01v8_l0p15_w1_t27
    set hashes {}
    foreach input [list [lacet::capacitance::path $name] [lacet::swing::path $name] [lacet::fit::path $name]] {
        file mkdir [file dirname $input]
        if {![file exists $input]} {
            set channel [open $input w]
            puts $channel "input [file tail $input]"
            close $channel
        }
        lappend hashes [lindex [exec sha256sum $input] 0]
    }
    if {$first eq ""} {
        set first [format "# generated by lacet capacitance %s from its capacitance file, sha256 %s,\
its swing file, sha256 %s, and its parameter file, sha256 %s" $name {*}$hashes]
    }
    set path [lacet::capacitance::fit_path $name]
    set channel [open $path w]
    puts $channel $first
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    return $path
}

# Lines of one fit of a fit file
proc fit_lines {fit capacitances} {
    set lines [lmap parameter [lacet::acm::capacitance_names] value $capacitances {
        list $fit parameter $parameter $value
    }]
    lappend lines "$fit fit iterations 10 reason tolerance points 30" \
        "$fit pass power 4 iterations 12 reason tolerance worst_pct 3.5" "$fit bounds none"
    foreach kind [lacet::capacitance::kinds] {
        lappend lines "$fit worst $kind pct 2.5 vg 1.8 vd 0.18 vs 0"
    }
    foreach kind [lacet::swing::kinds] error {4.2 -3.1 19.4} {
        lappend lines "$fit swing $kind pct $error"
    }
    return [lmap line $lines {join $line " "}]
}

# Lines 4 to 19 of the file hold the AC-only fit and lines 20 to 35 the fit with the swings
set swung {0.009 2e-16 1.5e-16 0.7 0.3}
set good [list "device nfet_01v8_l0p15_w1_t27" "seconds 0.2" {*}[fit_lines ac_only $truth] {*}[fit_lines with_swings $swung]]

test capacitance-fitfile-1 {a whole fit file reads back, the kept fit at the top} -setup use_build -body {
    set fit [lacet::capacitance::read_fit [write_fit $good]]
    list [dict get $fit kept] [dict get $fit capacitances] [dict get $fit fits ac_only capacitances] \
        [dict get $fit swing drain_off pct] [dict keys [dict get $fit fits]]
} -cleanup restore -result {with_swings {0.009 2e-16 1.5e-16 0.7 0.3} {0.008 2.5e-16 1e-16 0.8 0.4} 19.4 {ac_only with_swings}}

test capacitance-fitfile-10 {the kept fit follows the setting} -setup {
    use_build
    set keep $lacet::capacitance::kept
    set lacet::capacitance::kept ac_only
} -body {
    dict get [lacet::capacitance::read_fit [write_fit $good]] capacitances
} -cleanup {
    set lacet::capacitance::kept $keep
    restore
} -result {0.008 2.5e-16 1e-16 0.8 0.4}

test capacitance-fitfile-2 {a fit file without one worst line fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lsearch -all -inline -not $good "with_swings worst csb *"]]
} -cleanup restore -returnCodes error -match glob -result {*with_swings worst csb: missing}

test capacitance-fitfile-3 {a garbled parameter fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lreplace $good 3 3 "ac_only parameter cov 2.5e-16x"]]
} -cleanup restore -returnCodes error -match glob -result {*line 5 cov: not a finite number*}

test capacitance-fitfile-5 {a parameter on a bound must be a capacitance parameter} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lreplace $good 9 9 "ac_only bounds mj zeta"]]
} -cleanup restore -returnCodes error -match glob -result {*line 11: unknown parameter 'zeta' on a bound}

test capacitance-fitfile-6 {a fit file without its bounds line fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lsearch -all -inline -not $good "with_swings bounds *"]]
} -cleanup restore -returnCodes error -match glob -result {*with_swings bounds: missing}

test capacitance-fitfile-4 {an unknown line fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [linsert $good 2 "note the fit was fine"]]
} -cleanup restore -returnCodes error -match glob -result {*line 4: unparsable line: note the fit was fine}

test capacitance-fitfile-7 {a fit file without its mj line fails naming the file and the fit} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lsearch -all -inline -not $good "with_swings parameter mj *"]]
} -cleanup restore -returnCodes error \
    -result "$scratch/fits/nfet_01v8_l0p15_w1_t27.caps: with_swings mj: missing from the capacitance set"

test capacitance-fitfile-8 {a fit file whose parameter file changed since the fit fails naming both} -setup use_build -body {
    set path [write_fit $good]
    set channel [open [lacet::fit::path nfet_01v8_l0p15_w1_t27] a]
    puts $channel "parameter vt0 0.5"
    close $channel
    lacet::capacitance::read_fit $path
} -cleanup restore -returnCodes error -match glob -result "$scratch/fits/nfet_01v8_l0p15_w1_t27.caps:\
$scratch/fits/nfet_01v8_l0p15_w1_t27.params: not the file it was made from (sha256 * recorded, * now), run make capacitances"

test capacitance-fitfile-9 {a fit file whose capacitance file was measured again fails naming both} -setup use_build -body {
    set path [write_fit $good]
    set channel [open [lacet::capacitance::path nfet_01v8_l0p15_w1_t27] a]
    puts $channel "measured again"
    close $channel
    lacet::capacitance::read_fit $path
} -cleanup restore -returnCodes error -match glob -result "$scratch/fits/nfet_01v8_l0p15_w1_t27.caps:\
$scratch/sweeps/nfet_01v8_l0p15_w1_t27.cap: not the file it was made from (sha256 * recorded, * now), run make capacitances"

test capacitance-fitfile-11 {a fit file whose swing file was measured again fails naming both} -setup use_build -body {
    set path [write_fit $good]
    set channel [open [lacet::swing::path nfet_01v8_l0p15_w1_t27] a]
    puts $channel "measured again"
    close $channel
    lacet::capacitance::read_fit $path
} -cleanup restore -returnCodes error -match glob -result "$scratch/fits/nfet_01v8_l0p15_w1_t27.caps:\
$scratch/sweeps/nfet_01v8_l0p15_w1_t27.swing: not the file it was made from (sha256 * recorded, * now), run make capacitances"

test capacitance-fitfile-12 {a fit file without the swing figures fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lsearch -all -inline -not $good "* swing *"]]
} -cleanup restore -returnCodes error -match glob -result {*.caps: ac_only swing gate_zero: missing}

test capacitance-fitfile-13 {a fit file without one fit's swing figure fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lsearch -all -inline -not $good "with_swings swing gate_vdd *"]]
} -cleanup restore -returnCodes error -match glob -result {*.caps: with_swings swing gate_vdd: missing}

test capacitance-fitfile-14 {a garbled swing figure fails naming its line} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lreplace $good 16 16 "ac_only swing gate_vdd pct -3.1x"]]
} -cleanup restore -returnCodes error -match glob -result {*.caps: line 18 pct: not a finite number: '-3.1x'}

test capacitance-fitfile-15 {a swing line of an unknown path or with a word too many fails} -setup use_build -body {
    list [catch {lacet::capacitance::read_fit [write_fit [lreplace $good 15 15 "ac_only swing gate_on pct 4.2"]]} first] $first \
        [catch {lacet::capacitance::read_fit [write_fit [lreplace $good 15 15 "ac_only swing gate_zero pct 4.2 at 0"]]} second] $second
} -cleanup restore -match glob -result {1 {*line 17: unknown swing 'gate_on'} 1 {*line 17: unparsable line: ac_only swing gate_zero pct 4.2 at 0}}

test capacitance-fitfile-16 {a fit file from before the swings, one fit and two inputs, fails on its first line} -setup use_build -body {
    set old [format "# generated by lacet capacitance %s from its capacitance file, sha256 %s,\
and its parameter file, sha256 %s" nfet_01v8_l0p15_w1_t27 [string repeat 0 64] [string repeat 1 64]]
    lacet::capacitance::read_fit [write_fit [lmap line [lrange $good 0 19] {regsub {^ac_only } $line {}}] $old]
} -cleanup restore -returnCodes error -match glob -result {*.caps: line 1: unparsable first line, which records the hashes of its inputs: *}

puts "device fit"

# Write the model's own inputs of a device: its capacitance file, a
# parameter file under the hash of a stand-in sweep, and a swing file of
# the model's own capacitances under the hash of the device's deck
proc model_inputs {} {
    set name nfet_01v8_l0p15_w1_t27
    write_file [modelled $::truth]
    file mkdir [file join $::scratch fits]
    set sweep [lacet::sweep::path $name]
    set channel [open $sweep w]
    puts $channel "stand-in sweep"
    close $channel
    set text "# generated by lacet fit $name from its sweep file, sha256 [lacet::sha256_file $sweep]\n"
    append text "device $name\nseconds 1\n"
    foreach parameter [lacet::acm::names] value $::values {
        append text "parameter $parameter $value\n"
    }
    append text "stage joint cost 0.5 iterations 12 reason tolerance points 900\nagreement currents 10 worst_ulp 0\n"
    set channel [open [lacet::fit::path $name] w]
    puts -nonewline $channel $text
    close $channel
    set geometry [lacet::capacitance::geometry $::nfet $::truth]
    set rows [lmap point [lacet::swing::plan $::nfet] {
        set all [lacet::acm::capacitances $::values $geometry {*}[lrange $point 2 4]]
        concat $point [dict get $all [expr {[lacet::swing::terminal [lindex $point 0]] ? "cdd" : "cgg"}]]
    }]
    set hash [lacet::runner::hash [dict get [lacet::swing::deck $::nfet] text]]
    set channel [open [lacet::swing::path $name] w]
    puts -nonewline $channel [lacet::swing::format_file $::nfet $hash $rows]
    close $channel
}

test capacitance-device-1 {a DEVICE fitted on the model's own inputs writes both fits, which read back} -setup {
    use_build
    model_inputs
} -body {
    set fit [lacet::capacitance::read_fit [lacet::capacitance::device nfet_01v8_l0p15_w1_t27]]
    set figures {}
    foreach name {ac_only with_swings} {
        lappend figures [expr {[tcl::mathfunc::max {*}[lmap {kind worst} [dict get $fit fits $name worst] {dict get $worst pct}]] < 0.01}] \
            [expr {[tcl::mathfunc::max {*}[lmap {kind swing} [dict get $fit fits $name swing] {expr {abs([dict get $swing pct])}}]] < 0.01}]
    }
    list [dict get $fit device] [dict get $fit kept] $figures \
        [expr {[dict get $fit capacitances] eq [dict get $fit fits with_swings capacitances]}]
} -cleanup restore -result {nfet_01v8_l0p15_w1_t27 with_swings {1 1 1 1} 1}

test capacitance-device-2 {a DEVICE without its swing file fails naming it} -setup {
    use_build
    model_inputs
    file delete [lacet::swing::path nfet_01v8_l0p15_w1_t27]
} -body {
    lacet::capacitance::device nfet_01v8_l0p15_w1_t27
} -cleanup restore -returnCodes error \
    -result "$scratch/sweeps/nfet_01v8_l0p15_w1_t27.swing: file: missing, which the fit with the swings reads; run make swings"

puts "kit capacitances against BSIM4's own values (ngspice)"

# The AC capacitances of the kit deck are read again from the BSIM4
# operating point, whose intrinsic part, constant overlap and junction add
# up to within a few % of the whole: at V_G = 1.8 V, V_D = 0.18 V, where the
# intrinsic C_gd is large, and at V_G = 0.9 V, V_D = 1.8 V, where C_gd is a
# third of C_gs and C_db half of C_sb, so a swapped pair, a sign or a factor
# of 2 lies far outside. The operating point splits the body network that
# the AC run sees whole, so C_db and C_sb are held within 8 %.
test capacitance-kit-1 {the kit deck's capacitances agree with the BSIM4 operating point} -setup use_build -body {
    set device [lindex [lacet::devices::select {nfet_01v8_l0p15_w1_t27}] 0]
    set deck [lacet::capacitance::deck $device]
    set results [dict get [lacet::runner::run [list $deck]] nfet_01v8_l0p15_w1_t27]
    set template [file join [file dirname [file dirname [file normalize [info script]]]] cases capacitance operating.sp]
    set verdicts {}
    foreach {gate drain} {1.8 0.18 0.9 1.8} {
        set index -1
        foreach point [lacet::capacitance::plan $device] number [lacet::iota 30] {
            if {[lmap value $point {format %.6g $value}] eq [list $gate $drain 0]} {
                set index $number
            }
        }
        set text [string map [list "{{MODELS}}" [lacet::kit::model_lines] "{{GATE}}" $gate "{{DRAIN}}" $drain] \
            [lacet::read_text $template]]
        set name "operating $gate $drain"
        set operating [dict get [lacet::runner::run [list [dict create name $name expect {cgg cgd cgs cdb csb} text $text]]] $name]
        foreach kind {cgg cgd cgs cdb csb} tolerance {0.03 0.03 0.03 0.08 0.08} {
            lappend verdicts [expr {abs([dict get $results ${kind}_$index] / [dict get $operating $kind] - 1.0) < $tolerance}]
        }
    }
    set verdicts
} -cleanup restore -result {1 1 1 1 1 1 1 1 1 1}

cleanupTests
