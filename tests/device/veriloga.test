package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-veriloga-[pid]]
set saved [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]

set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 phit 0.0258}]
set nfet [dict create name nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n l 0.15 w 1 temp 27 vdd 1.8]
set pfet [dict create name pfet_01v8_l0p15_w1_t27 flavour pfet_01v8 type p l 0.15 w 1 temp 27 vdd 1.8]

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

test veriloga-2.1 {the N line carries no geometry and the card holds the fitted set} -setup {
    use_build
    file mkdir [file join $scratch osdi]
    close [open [file join $scratch osdi acm.osdi] w]
} -body {
    set text [dict get [lacet::veriloga::deck $nfet $values] text]
    list [regexp -all -line -inline {^N\S* .*$} $text] \
        [regexp -line -inline {^\.model .*$} $text]
} -cleanup restore -result {{{N1 d g s b acm_card}} {{.model acm_card acm type=1 vt0=0.45 gamma=0.7 phi=0.85 is=2e-6 sigma=0.04 zeta=0.5 lambda=0.1 theta=0.2 ideality=1.2 phit=0.0258}}}

test veriloga-2.2 {a p-channel DEVICE gets type -1 and negated biases} -setup {
    use_build
    file mkdir [file join $scratch osdi]
    close [open [file join $scratch osdi acm.osdi] w]
} -body {
    set text [dict get [lacet::veriloga::deck $pfet $values] text]
    list [regexp -inline {type=-1} $text] [regexp -inline {let gate = -1 \*} $text]
} -cleanup restore -result {type=-1 {{let gate = -1 *}}}

test veriloga-2.3 {a missing OSDI file fails naming it} -setup use_build -body {
    lacet::veriloga::deck $nfet $values
} -cleanup restore -returnCodes error -match glob -result {*osdi/acm.osdi: file: the OSDI device is missing, run make osdi}

test veriloga-2.4 {an OSDI file that ngspice cannot load fails the run} -setup {
    use_build
    file mkdir [file join $scratch osdi]
    set channel [open [file join $scratch osdi acm.osdi] w]
    puts $channel "not a shared object"
    close $channel
} -body {
    lacet::veriloga::agreement [list [dict create device $nfet values $values]]
} -cleanup restore -returnCodes error -match glob -result {*nfet_01v8_l0p15_w1_t27*}

test veriloga-2.5 {the deck expects the biases and both currents of every sweep point} -setup {
    use_build
    file mkdir [file join $scratch osdi]
    close [open [file join $scratch osdi acm.osdi] w]
} -body {
    set expect [dict get [lacet::veriloga::deck $nfet $values] expect]
    list [llength $expect] [lrange $expect 0 4] [lindex $expect end]
} -cleanup restore -result {9050 {vg_0 vd_0 vs_0 ivd_0 ivs_0} ivs_1809}

cleanupTests
