package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file normalize [info script]]]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-fit-[pid]]
file mkdir $scratch

set truth [lacet::acm::pack {vt0 0.5 gamma 0.5 phi 0.9 is 5e-7 sigma 0.03 zeta 0.05
    lambda 0.1 theta 0.4 ideality 1.2 phit 0.025865}]

proc point {kind index vg vd vs id {above 1} {kept 1}} {
    dict create kind $kind step 0.0 index $index vg $vg vd $vd vs $vs id $id \
        above $above kept $kept held [expr {$index % 3 == 2}]
}

# Residuals

test fit-residual-1 {relative above threshold, natural log below} -body {
    list [format %.6f [lacet::fit::residual 1.1e-6 1e-6 1]] [format %.6f [lacet::fit::residual 2e-9 1e-9 0]]
} -result {0.100000 0.693147}

test fit-residual-2 {a model current of the wrong sign below threshold gets the fixed penalty} -body {
    lacet::fit::residual -1e-12 1e-12 0
} -result 10.0

test fit-thermal-1 {the thermal voltage at 27 C is 25.865 mV} -body {
    format %.6f [lacet::fit::thermal 27]
} -result 0.025865

# Hold-out rule

test fit-training-1 {held-out points and points set aside never enter the fit} -body {
    set points [list [point transfer_linear 0 1.0 0.05 0 1e-5] [point transfer_linear 1 1.1 0.05 0 2e-5] \
        [point transfer_linear 2 1.2 0.05 0 3e-5] [point transfer_linear 3 1.3 0.05 0 4e-5 1 0] \
        [point transfer_linear 4 1.4 0.05 0 5e-5] [point transfer_linear 5 1.5 0.05 0 6e-5]]
    list [lmap entry [lacet::fit::training $points transfer_linear] {lindex $entry 0}] \
        [lmap entry [lacet::fit::held $points] {lindex $entry 0}]
} -result {{1.0 1.1 1.4} {1.2 1.5}}

test fit-training-2 {a current window keeps only points inside it} -body {
    set points [list [point transfer_linear 0 1.0 0.05 0 1e-9] [point transfer_linear 1 1.1 0.05 0 1e-6] \
        [point output_forward 3 1.1 0.05 0 1e-6]]
    lmap entry [lacet::fit::training $points transfer_linear 1e-8 1e-5] {lindex $entry 3}
} -result 1e-6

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
            lappend points [list $vg $vd 0.0 [lacet::acm::current $truth $vg $vd 0.0] 1]
        }
    }
    set start [lreplace $truth 3 3 8e-7]
    set start [lreplace $start 7 7 0.2]
    set result [lacet::fit::stage $start {is theta} $points]
    set values [dict get $result values]
    list [format %.6g [lindex $values 3]] [format %.6g [lindex $values 7]]
} -result {5e-07 0.4}

test fit-stage-2 {fewer points than parameters fails} -body {
    lacet::fit::stage $truth {vt0 gamma phi} [list [list 1.0 1.0 0.0 1e-5 1]]
} -returnCodes error -match glob -result {fit: stage: 1 points for 3 parameters*}

# Parameter files

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set good "# generated\ndevice demo\nseconds 1.5\n"
foreach name [lacet::acm::names] value $truth {
    append good "parameter $name $value\n"
}
append good "stage joint cost 0.5 iterations 12 reason tolerance points 900\n"

test fit-read-1 {a parameter file reads back} -body {
    set fit [lacet::fit::read [write good.params $good]]
    list [dict get $fit device] [expr {[dict get $fit values] eq $truth}] [dict get [lindex [dict get $fit stages] 0] reason]
} -result {demo 1 tolerance}

test fit-read-2 {a missing parameter fails} -body {
    lacet::fit::read [write missing.params [string map {"parameter theta 0.4\n" ""} $good]]
} -returnCodes error -match glob -result {parameters: theta: missing*}

test fit-read-3 {a garbled value fails naming the file and line} -body {
    lacet::fit::read [write garbled.params [string map {"parameter sigma 0.03" "parameter sigma nan"} $good]]
} -returnCodes error -match glob -result {*garbled.params: line 8 sigma: not a finite number*}

test fit-read-4 {an unknown line fails} -body {
    lacet::fit::read [write unknown.params "$good\nextra words\n"]
} -returnCodes error -match glob -result {*unknown.params: line * unparsable line*}

test fit-read-5 {a file with no stage fails} -body {
    lacet::fit::read [write nostage.params [string map {"stage joint cost 0.5 iterations 12 reason tolerance points 900\n" ""} $good]]
} -returnCodes error -match glob -result {*nostage.params: stage: no stage lines}

test fit-read-6 {a missing file fails} -body {
    lacet::fit::read [file join $scratch none.params]
} -returnCodes error -match glob -result {*none.params: file: cannot be read}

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
} -returnCodes error -result {device: nfet_01v8_l2_w1_t27: is not in the device set}

file delete -force $scratch
cleanupTests
