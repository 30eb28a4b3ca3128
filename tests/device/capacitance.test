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
    set raised [lacet::capacitance::raised {{0.9 1.8 0 1 1 1 1 1}} {{1.2 0.95 1.1 1.05 0.9}} 0.1 8 \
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

puts "fit file"

# Write a fit file under the line that records its two inputs, each written
# first when it is not there
proc write_fit {lines} {
    set name nfet_01v8_l0p15_w1_t27
    set hashes {}
    foreach input [list [lacet::capacitance::path $name] [lacet::fit::path $name]] {
        file mkdir [file dirname $input]
        if {![file exists $input]} {
            set channel [open $input w]
            puts $channel "input [file tail $input]"
            close $channel
        }
        lappend hashes [lindex [exec sha256sum $input] 0]
    }
    set path [lacet::capacitance::fit_path $name]
    set channel [open $path w]
    puts $channel [format "# generated by lacet capacitance %s from its capacitance file, sha256 %s,\
and its parameter file, sha256 %s" $name {*}$hashes]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
    return $path
}

set good {
    "device nfet_01v8_l0p15_w1_t27" "seconds 0.2"
    "parameter cox 0.008" "parameter cov 2.5e-16" "parameter cj 1e-16" "parameter pb 0.8" "parameter mj 0.4"
    "fit iterations 10 reason tolerance points 30"
    "pass power 4 iterations 12 reason tolerance worst_pct 3.5"
    "bounds none"
    "worst cgg pct 2.5 vg 1.8 vd 0.18 vs 0" "worst cgd pct 2.5 vg 1.8 vd 0.18 vs 0"
    "worst cgs pct 2.5 vg 1.8 vd 0.18 vs 0" "worst cdb pct 2.5 vg 1.8 vd 0.18 vs 0"
    "worst csb pct 2.5 vg 1.8 vd 0.18 vs 0"
}

test capacitance-fitfile-1 {a whole fit file reads back} -setup use_build -body {
    dict get [lacet::capacitance::read_fit [write_fit $good]] capacitances
} -cleanup restore -result {0.008 2.5e-16 1e-16 0.8 0.4}

test capacitance-fitfile-2 {a fit file without one worst line fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lrange $good 0 end-1]]
} -cleanup restore -returnCodes error -match glob -result {*worst csb: missing}

test capacitance-fitfile-3 {a garbled parameter fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lreplace $good 3 3 "parameter cov 2.5e-16x"]]
} -cleanup restore -returnCodes error -match glob -result {*line 5 cov: not a finite number*}

test capacitance-fitfile-5 {a parameter on a bound must be a capacitance parameter} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lreplace $good 9 9 "bounds mj zeta"]]
} -cleanup restore -returnCodes error -match glob -result {*line 11: unknown parameter 'zeta' on a bound}

test capacitance-fitfile-6 {a fit file without its bounds line fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lreplace $good 9 9]]
} -cleanup restore -returnCodes error -match glob -result {*bounds: missing}

test capacitance-fitfile-4 {an unknown line fails} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [linsert $good 2 "note the fit was fine"]]
} -cleanup restore -returnCodes error -match glob -result {*line 4: unparsable line: note the fit was fine}

test capacitance-fitfile-7 {a fit file without its mj line fails naming the file} -setup use_build -body {
    lacet::capacitance::read_fit [write_fit [lsearch -all -inline -not $good "parameter mj *"]]
} -cleanup restore -returnCodes error \
    -result "$scratch/fits/nfet_01v8_l0p15_w1_t27.caps: mj: missing from the capacitance set"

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
