package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-veriloga-[pid]]
set saved [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]

set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}]
set nfet [dict create name nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n l 0.15 w 1 temp 27 vdd 1.8]
set pfet [dict create name pfet_01v8_l0p15_w1_t27 flavour pfet_01v8 type p l 0.15 w 1 temp 27 vdd 1.8]
set capacitances {8e-3 2.5e-16 1e-16 0.8 0.4}

proc use_build {} {
    file delete -force $::scratch
    file mkdir $::scratch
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

# Write the record that make osdi leaves beside the device, for the
# project's Verilog-A source or for another source text
proc record_osdi {{source ""}} {
    set osdi [file join $::scratch osdi acm.osdi]
    set va [file join [lacet::root] veriloga acm.va]
    if {$source ne ""} {
        set va [file join $::scratch other.va]
        set channel [open $va w]
        puts -nonewline $channel $source
        close $channel
    }
    set channel [open $osdi.sha256 w]
    puts $channel "[lindex [exec sha256sum $va] 0]  veriloga/acm.va"
    puts $channel "[lindex [exec sha256sum $osdi] 0]  build/osdi/acm.osdi"
    close $channel
}

# A scratch build with an empty OSDI file and its record
proc fake_osdi {} {
    use_build
    file mkdir [file join $::scratch osdi]
    close [open [file join $::scratch osdi acm.osdi] w]
    record_osdi
}

# A sweep point {curve kind step index vg vd vs id is} whose current is the
# evaluator's times a factor
proc point {vg vd vs factor} {
    list 0 transfer_linear 0 0 $vg $vd $vs [expr {$factor * [lacet::acm::current $::values $vg $vd $vs]}] 0
}

puts "agreement figure"

test veriloga-1.1 {the larger of two differences is found first or last} -body {
    set near [point 1.2 1.8 0 1.0000001]
    set far [point 0.9 0.4 0.2 0.9999997]
    lmap points [list [list $near $far] [list $far $near]] {
        set figure [lacet::veriloga::difference $values $points]
        list [format %.3g [dict get $figure worst]] [dict get $figure worst_at] [dict get $figure compared]
    }
} -result {{3e-07 {0.9 0.4 0.2} 2} {3e-07 {0.9 0.4 0.2} 2}}

test veriloga-1.2 {points whose evaluator current is below 1 pA are not compared} -body {
    # at V_G = 0 and V_DS = 1 uV the evaluator gives far less than 1 pA
    set tiny [point 0.0 0.000001 0 2.0]
    set figure [lacet::veriloga::difference $values [list [point 1.2 1.8 0 1.0] $tiny]]
    list [dict get $figure worst] [dict get $figure compared]
} -result {0.0 1}

test veriloga-1.3 {no point above 1 pA fails} -body {
    lacet::veriloga::difference $values [list [point 0.0 0.000001 0 1.0]]
} -returnCodes error -result {evaluator: agreement: no point with a current of at least 1e-12 A}

puts "decks"

test veriloga-2.1 {the N line carries no geometry and the card holds the fitted set, W and L in metres} -setup fake_osdi -body {
    set text [dict get [lacet::veriloga::deck $nfet $values $capacitances] text]
    list [regexp -all -line -inline {^N\S* .*$} $text] \
        [regexp -line -inline {^\.model .*$} $text]
} -cleanup restore -result {{{N1 d g s b acm_card}} {{.model acm_card acm type=1 vt0=0.45 gamma=0.7 phi=0.85 is=2e-6 sigma=0.04 zeta=0.5 lambda=0.1 theta=0.2 ideality=1.2 ve=1000.0 eta=0.0 sigmad=0.0 kd=0.0 rs=0.0 phit=0.0258 w=1e-6 l=1.5e-7 cox=0.008 cov=2.5e-16 cj=1e-16 pb=0.8 mj=0.4}}}

test veriloga-2.2 {a p-channel DEVICE gets type -1 and negated biases} -setup fake_osdi -body {
    set text [dict get [lacet::veriloga::deck $pfet $values $capacitances] text]
    list [regexp -inline {type=-1} $text] [regexp -inline {let gate = -1 \*} $text]
} -cleanup restore -result {type=-1 {{let gate = -1 *}}}

test veriloga-2.3 {a missing OSDI file fails naming it} -setup use_build -body {
    lacet::veriloga::deck $nfet $values $capacitances
} -cleanup restore -returnCodes error -match glob -result {*osdi/acm.osdi: file: the OSDI device is missing, run make osdi}

test veriloga-2.4 {an OSDI file that ngspice cannot load fails the run} -setup {
    use_build
    file mkdir [file join $scratch osdi]
    set channel [open [file join $scratch osdi acm.osdi] w]
    puts $channel "not a shared object"
    close $channel
    record_osdi
} -body {
    lacet::veriloga::agreement [list [dict create device $nfet values $values capacitances $capacitances]]
} -cleanup restore -returnCodes error -match glob -result {*nfet_01v8_l0p15_w1_t27*}

test veriloga-2.5 {the deck expects the biases and both currents of every sweep point} -setup fake_osdi -body {
    set expect [dict get [lacet::veriloga::deck $nfet $values $capacitances] expect]
    list [llength $expect] [lrange $expect 0 4] [lindex $expect end]
} -cleanup restore -result {9050 {vg_0 vd_0 vs_0 ivd_0 ivs_0} ivs_1809}

puts "charge agreement"

# Results of a charge deck whose capacitances are the evaluator's, one of
# them moved by a fraction of the largest at its bias
proc charge_results {device index kind fraction} {
    set geometry [lacet::capacitance::geometry $device $::capacitances]
    set sign [lacet::sweep::sign $device]
    set kinds {cgg cgd cgs cdd cdg cdb css csg csb}
    set results [dict create]
    foreach point [lacet::veriloga::charge_points $device $::capacitances] number [lacet::iota 6] {
        foreach key {vg vd vs} bias $point {
            dict set results ${key}_$number [expr {$sign * $bias}]
        }
        set model [lacet::acm::capacitances $::values $geometry {*}$point]
        set scale [tcl::mathfunc::max {*}[lmap name $kinds {expr {abs([dict get $model $name])}}]]
        foreach name $kinds {
            set shift [expr {$number == $index && $name eq $kind ? $fraction * $scale : 0.0}]
            dict set results ${name}_$number [expr {[dict get $model $name] + $shift}]
        }
    }
    return $results
}

test veriloga-3.1 {the larger of two differences is found in either order} -body {
    set first [charge_results $nfet 1 cgd 2e-5]
    set model [lacet::acm::capacitances $values [lacet::capacitance::geometry $nfet $capacitances] 1.8 0.18 0.0]
    set scale [tcl::mathfunc::max {*}[lmap name {cgg cgd cgs cdd cdg cdb css csg csb} {expr {abs([dict get $model $name])}}]]
    dict set first csb_3 [expr {[dict get $model csb] + 5e-5 * $scale}]
    set second [charge_results $nfet 3 csb 2e-5]
    set model [lacet::acm::capacitances $values [lacet::capacitance::geometry $nfet $capacitances] 0.9 1.8 0.0]
    set scale [tcl::mathfunc::max {*}[lmap name {cgg cgd cgs cdd cdg cdb css csg csb} {expr {abs([dict get $model $name])}}]]
    dict set second cgd_1 [expr {[dict get $model cgd] + 5e-5 * $scale}]
    lmap results [list $first $second] {
        set figure [lacet::veriloga::charge_difference $nfet $values $capacitances test $results]
        list [format %.2g [dict get $figure worst]] [lmap value [dict get $figure worst_at] {
            expr {[string is double $value] ? [format %.6g $value] : $value}
        }]
    }
} -result {{5e-05 {csb 1.8 0.18 0}} {5e-05 {cgd 0.9 1.8 0}}}

test veriloga-3.5 {the sixth point forward-biases the drain junction past its edge} -body {
    lindex [lacet::veriloga::charge_points $nfet $capacitances] end
} -result {1.8 -0.6000000000000001 0.0}

test veriloga-3.2 {a bias off the plan fails} -body {
    set results [charge_results $nfet -1 cgg 1.0]
    dict set results vd_2 0.95
    lacet::veriloga::charge_difference $nfet $values $capacitances test $results
} -returnCodes error -result {test: nfet_01v8_l0p15_w1_t27 point 2 vd: simulated at 0.95 V, planned 0.9 V}

test veriloga-3.3 {a missing capacitance fails} -body {
    set results [charge_results $nfet -1 cgg 1.0]
    dict unset results csb_4
    lacet::veriloga::charge_difference $nfet $values $capacitances test $results
} -returnCodes error -match glob -result {*csb_4*}

test veriloga-3.4 {the p-channel deck negates the biases and the N line has no geometry} -setup fake_osdi -body {
    set deck [lacet::veriloga::charge_deck $pfet $values $capacitances]
    set text [dict get $deck text]
    list [regexp -all -line -inline {^N\S* .*$} $text] [regexp -inline {alter vg dc = -1 \*} $text] \
        [llength [dict get $deck expect]] [regexp -inline {compose drains values [^\n]*} $text]
} -cleanup restore -result {{{N1 d g s b acm_card}} {{alter vg dc = -1 *}} 72 {{compose drains values 1.8 1.8 0.9 0.18000000000000002 0.18000000000000002 (-0.6000000000000001)}}}

puts "OSDI device in ngspice"

# A scratch build with a copy of the built OSDI device, which must exist
proc use_osdi {} {
    set built [expr {[llength $::saved] ? [lindex $::saved 0] : [file join [lacet::root] build]}]
    use_build
    file mkdir [file join $::scratch osdi]
    file copy [file join $built osdi acm.osdi] [file join $::scratch osdi acm.osdi]
    file copy [file join $built osdi acm.osdi.sha256] [file join $::scratch osdi acm.osdi.sha256]
}

# The gate voltage where the evaluator gives 1 pA at V_D = 0.9 V
proc one_picoamp {} {
    set low -0.5
    set high 0.6
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lacet::acm::current $::values $middle 0.9 0.0] < 1e-12} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

test veriloga-4.1 {the OSDI current agrees with the evaluator at 1 pA} -setup use_osdi -body {
    set vg [one_picoamp]
    set results [lacet::veriloga::at_point $nfet $values $capacitances [list $vg 0.9 0.0]]
    set model [lacet::acm::current $values $vg 0.9 0.0]
    list [format %.3g $model] [expr {abs([dict get $results ivd] - $model) / $model < 1e-6}]
} -cleanup restore -result {1e-12 1}

# AC on one terminal at a time gives C = -Im(I_G)/omega for the driven gate
# and Im(I_G)/omega for a driven drain or source; at V_G = 0.9 V, V_D = 1.8 V
# C_gd is about a third of C_gs, so a swap or a factor of 2 lies far outside
test veriloga-4.2 {the OSDI device's AC capacitances equal the evaluator's dQ/dV and its own figures} -setup use_osdi -body {
    set results [lacet::veriloga::at_point $nfet $values $capacitances {0.9 1.8 0.0}]
    set model [lacet::acm::capacitances $values [lacet::capacitance::geometry $nfet $capacitances] 0.9 1.8 0.0]
    list [expr {[dict get $model cgd] < 0.5 * [dict get $model cgs]}] \
        {*}[lmap kind {cgg cgd cgs} {
            expr {abs([dict get $results $kind] - [dict get $model $kind]) / [dict get $model $kind] < 1e-5}
        }] \
        {*}[lmap kind {cgg cgd cgs} {
            expr {abs([dict get $results $kind] - [dict get $results op_$kind]) / [dict get $results $kind] < 1e-9}
        }]
} -cleanup restore -result {1 1 1 1 1 1 1}

test veriloga-4.3 {a p-channel device gives the same capacitances as its n-channel twin} -setup use_osdi -body {
    set n [lacet::veriloga::at_point $nfet $values $capacitances {1.2 0.3 0.0}]
    set p [lacet::veriloga::at_point $pfet $values $capacitances {1.2 0.3 0.0}]
    lmap kind {ivd cgg cgd cgs} {
        expr {abs([dict get $p $kind] - [dict get $n $kind]) <= 1e-9 * abs([dict get $n $kind])}
    }
} -cleanup restore -result {1 1 1 1}

# Every short-channel term on, R_S at 300 ohm: deep saturation, where the
# steps of R_S move the current most (7 % below the channel's own), a point
# near threshold at an intermediate V_DS, and the p-channel twin
set everyTerm [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.8 theta 0.4 ideality 1.2 ve 0.3 eta 2.0 sigmad 0.03 kd 0.5 rs 300.0 phit 0.0258}]

test veriloga-4.4 {with every term on the OSDI current and capacitances agree with the evaluator} -setup use_osdi -body {
    set result {}
    foreach device [list $nfet $pfet] {
        foreach point {{1.8 1.8 0.0} {0.6 0.9 0.1}} {
            set results [lacet::veriloga::at_point $device $everyTerm $capacitances $point]
            set model [lacet::acm::current $everyTerm {*}$point]
            set charges [lacet::acm::capacitances $everyTerm [lacet::capacitance::geometry $device $capacitances] {*}$point]
            lappend result [expr {abs([dict get $results ivd] - $model) / $model < 1e-6}] \
                {*}[lmap kind {cgg cgd cgs} {
                    expr {abs([dict get $results $kind] - [dict get $charges $kind]) / [dict get $charges cgg] < 1e-4}
                }]
        }
    }
    list [expr {[lacet::acm::current $everyTerm 1.8 1.8 0.0] < 0.95 * [lacet::acm::intrinsic $everyTerm 1.8 1.8 0.0]}] \
        $result
} -cleanup restore -result {1 {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}

puts "OSDI device against its source"

test veriloga-5.1 {an OSDI device compiled from an older source fails naming both files} -setup {
    fake_osdi
    record_osdi "// an older source\n"
} -body {
    lacet::veriloga::deck $nfet $values $capacitances
} -cleanup restore -returnCodes error -match glob -result "$scratch/osdi/acm.osdi:\
[file join [lacet::root] veriloga acm.va]: not the file it was made from (sha256 * recorded, * now), run make osdi"

test veriloga-5.2 {every OSDI deck carries the hash of the Verilog-A source in its header} -setup fake_osdi -body {
    set va [file join [lacet::root] veriloga acm.va]
    set line "* sha256 [lindex [exec sha256sum $va] 0] $va"
    lmap deck [list [lacet::veriloga::deck $nfet $values $capacitances] \
        [lacet::veriloga::charge_deck $nfet $values $capacitances]] {
        expr {$line in [split [dict get $deck text] \n]}
    }
} -cleanup restore -result {1 1}

test veriloga-5.3 {an OSDI device that differs from its record fails} -setup {
    fake_osdi
    set channel [open [file join $scratch osdi acm.osdi] w]
    puts $channel "another device"
    close $channel
} -body {
    lacet::veriloga::deck $nfet $values $capacitances
} -cleanup restore -returnCodes error -result "$scratch/osdi/acm.osdi: file: not the device recorded in\
$scratch/osdi/acm.osdi.sha256, run make osdi"

# A build folder whose name holds the given character, with a copy of the
# built OSDI device and its record
proc named_build {character} {
    set built [expr {[llength $::saved] ? [lindex $::saved 0] : [file join [lacet::root] build]}]
    set folder [file join $::base "lacet veriloga${character}[pid]"]
    file delete -force $folder
    file mkdir [file join $folder osdi]
    foreach name {acm.osdi acm.osdi.sha256} {
        file copy [file join $built osdi $name] [file join $folder osdi $name]
    }
    set ::env(LACET_BUILD) $folder
    return $folder
}

proc restore_named {folder} {
    file delete -force $folder
    restore
}

test veriloga-5.4 {the agreement decks run from a build folder whose name holds a space} -setup {
    set folder [named_build " "]
} -body {
    set figures [lacet::veriloga::agreement [list [dict create device $nfet values $values capacitances $capacitances]]]
    list [expr {[dict get $figures [dict get $nfet name] current worst] < 1e-6}] \
        [expr {[dict get $figures [dict get $nfet name] charge worst] < 1e-4}]
} -cleanup {restore_named $folder} -result {1 1}

test veriloga-5.5 {a build folder whose name holds a brace fails before any run, naming the folder} -setup {
    set folder [named_build "\{"]
} -body {
    lacet::veriloga::deck $nfet $values $capacitances
} -cleanup {restore_named $folder} -returnCodes error -result "$base/lacet veriloga\{[pid]/osdi: folder:\
ngspice cannot load an OSDI device from a folder with a brace, single quote, \$ or backquote in its path, move the project"

cleanupTests
