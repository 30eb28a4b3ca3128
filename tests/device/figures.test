package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file dirname [file normalize [info script]]]]
set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}]

# Run a script in a child interpreter whose evaluator carries a fault patch
proc patched {patch script} {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lacet-figures-[pid]]
    file delete -force $scratch
    file mkdir [file join $scratch lib lacet device]
    file copy [file join $::here .. lib lacet device acm.tcl] [file join $scratch lib lacet device acm.tcl]
    exec patch -s -d $scratch -p1 -i [file join $::here faults $patch]
    set child [interp create]
    try {
        $child eval [list set auto_path $::auto_path]
        $child eval {package require lacet}
        $child eval [list source [file join $scratch lib lacet device acm.tcl]]
        return [$child eval $script]
    } finally {
        interp delete $child
        file delete -force $scratch
    }
}

# Run a script with the evaluator's current replaced by a test double
proc double {body script} {
    set child [interp create]
    try {
        $child eval [list set auto_path $::auto_path]
        $child eval {package require lacet}
        $child eval [list proc ::lacet::acm::current {values vg vd vs} $body]
        return [$child eval $script]
    } finally {
        interp delete $child
    }
}

proc ratios {entries} {
    lmap entry $entries {dict get $entry ratio}
}

# Symmetry

test figures-odd-1 {the evaluator is odd to the last bit} -body {
    lacet::figures::oddness $values 1.8
} -result 0.0

test figures-odd-2 {an offset current at V_X = 0 fails oddness} -body {
    double {expr {1e-3 * ($vd - $vs) + 1e-12}} [list lacet::figures::oddness $values 1.8]
} -match glob -result {1.85*e-9}

test figures-odd-3 {a current even in V_X fails oddness} -body {
    double {expr {1e-3 * abs($vd - $vs)}} [list lacet::figures::oddness $values 1.8]
} -result 2.0

test figures-continuity-1 {the smooth model has a ratio between 3 and 5 at both charge levels} -body {
    lmap ratio [ratios [lacet::figures::continuity $values 1.8]] {expr {$ratio > 3 && $ratio < 5}}
} -result {1 1}

test figures-continuity-2 {plain abs() gives a ratio near 1 at q = 10} -body {
    set entries [patched plain_abs.patch [list lacet::figures::continuity $values 1.8]]
    set ratio [lindex [ratios $entries] 0]
    expr {$ratio > 0.8 && $ratio < 1.5}
} -result 1

test figures-continuity-3 {the smooth model at h of ten times delta gives a ratio below 2} -body {
    set ratio [lindex [ratios [lacet::figures::continuity $values 1.8 0.1]] 0]
    expr {$ratio < 2}
} -result 1

# Sets that the gate-voltage biases of the plan judged wrongly: zeta = 1.65
# put the cubic term of I(V_X) through zero at V_G = VDD/2, and V_T0 = 1.25
# let plain abs() pass at both gate voltages
set wide [lacet::acm::pack {vt0 0.6 gamma 0.5 phi 0.9 is 5e-7 sigma 0.03 zeta 1.65
    lambda 0.1 theta 0.4 ideality 1.24 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.025865}]
set late [lacet::acm::pack {vt0 1.25 gamma 0.5 phi 0.9 is 5e-7 sigma 0.03 zeta 1e-3
    lambda 0.1 theta 0.4 ideality 1.24 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.025865}]

test figures-continuity-4 {a smooth model with zeta = 1.65 stays in the window} -body {
    lmap ratio [ratios [lacet::figures::continuity $wide 1.8]] {expr {$ratio > 3 && $ratio < 5}}
} -result {1 1}

test figures-continuity-5 {plain abs() with V_T0 = 1.25 falls out of the window} -body {
    set entries [patched plain_abs.patch [list lacet::figures::continuity $late 1.8]]
    lmap ratio [ratios $entries] {expr {$ratio > 3 && $ratio < 5}}
} -result {0 0}

test figures-continuity-6 {the biases sit at q = 10 and 30 at the Gummel midpoint} -body {
    lmap entry [lacet::figures::continuity $values 1.8] {
        lassign [lacet::acm::bias $values [dict get $entry vg] 0.54 0.54] - - - charge
        format %.6f $charge
    }
} -result {10.000000 30.000000}

test figures-continuity-7 {a charge level that no gate voltage reaches fails} -body {
    lacet::figures::gate_for_charge $values 1.8 1e6
} -returnCodes error -match glob -result {evaluator: continuity: no gate voltage up to 9.0 V reaches*}

test figures-step-1 {h gives the charge spread that was asked for} -body {
    set h [lacet::figures::step $values 1.8 1.8 0.0025]
    lassign [lacet::acm::bias $values 1.8 [expr {0.54 + $h / 2}] [expr {0.54 - $h / 2}]] - - - qs qd
    expr {abs(($qs - $qd) - 0.0025) < 1e-12}
} -result 1

test figures-step-2 {a spread that the charges never reach fails} -body {
    lacet::figures::step $values 1.8 1.8 1e6
} -returnCodes error -match glob -result {evaluator: step: charges never differ*}

# Treetop

test figures-treetop-1 {peaks rise with V_S, stay below 1/(m phi_t) and are not on an edge} -body {
    set summary [lacet::figures::treetop_summary [lacet::figures::treetop $values 1.8] 0.0258 1.2]
    list [expr {[dict get $summary least_rise] > 0}] [expr {[dict get $summary highest_over_limit] < 1}] \
        [dict get $summary edges]
} -result {1 1 0}

test figures-treetop-5 {a peak beyond VDD is found by the search from V_S to V_S + VDD} -body {
    # with V_T0 = 1.1 and zeta = 20 the peaks at V_S = 0.8 and 1 V lie above
    # 1.8 V, where a search that stops at VDD finds only its edge
    set high [lacet::acm::pack {vt0 1.1 gamma 0.4 phi 0.9 is 5e-7 sigma 0.0 zeta 20
        lambda 0.1 theta 0.4 ideality 1.24 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.025865}]
    set peaks [lacet::figures::treetop $high 1.8]
    list [expr {[dict get [lindex $peaks end] vg] > 1.8}] \
        [dict get [lacet::figures::treetop_summary $peaks 0.025865 1.24] edges]
} -result {1 0}

test figures-treetop-6 {a peak on the edge of its search is counted} -body {
    set peaks [list [dict create peak 30 edge 0] [dict create peak 31 edge 1] [dict create peak 32 edge 1]]
    dict get [lacet::figures::treetop_summary $peaks 0.0258] edges
} -result 2

test figures-peak-1 {the peak of g_m/I_D is found early or late in the search} -body {
    # I = exp(30 V_G - 100/3 (V_G - c)^3) has g_m/I_D = 30 - 100 (V_G - c)^2,
    # whose peak of 30 /V sits at V_G = c
    lmap centre {0.3 1.5} {
        set body "expr {exp(30.0 * \$vg - 100.0 / 3.0 * pow(\$vg - $centre, 3))}"
        lassign [double $body [list lacet::figures::peak $values 0.0 1.8 1.8]] peak vg edge
        list [format %.4f $peak] [format %.3f $vg] $edge
    }
} -result {{30.0000 0.300 0} {30.0000 1.500 0}}

test figures-treetop-2 {a treetop that falls by one step is found in either place} -body {
    set rising [lmap value {30 31 32 33 34 35} {dict create peak $value}]
    set early [lmap value {30 29 32 33 34 35} {dict create peak $value}]
    set late [lmap value {30 31 32 33 34 33.5} {dict create peak $value}]
    lmap peaks [list $rising $early $late] {dict get [lacet::figures::treetop_summary $peaks 0.0258] least_rise}
} -result {1 -1 -0.5}

test figures-treetop-3 {the highest peak is found first or last} -body {
    set first [lmap value {38.5 31 32 33 34 35} {dict create peak $value}]
    set last [lmap value {30 31 32 33 34 38.5} {dict create peak $value}]
    lmap peaks [list $first $last] {
        format %.4f [dict get [lacet::figures::treetop_summary $peaks 0.026] highest_over_limit]
    }
} -result {1.0010 1.0010}

test figures-treetop-4 {one peak is not a treetop} -body {
    lacet::figures::treetop_summary [list [dict create peak 30]] 0.0258
} -returnCodes error -match glob -result {evaluator: treetop: fewer than two peaks}

# Peak between grid points

test figures-peak-2 {a peak half a grid step off the grid is found by the refinement} -body {
    # the grid step is 1.8 V / 360 = 5 mV, so with c 2.5 mV off the grid the
    # best grid point gives 30 - 100 * 0.0025^2 = 29.999375 /V and only the
    # golden section reaches 30 /V
    lmap centre {0.3025 1.5025} {
        set body "expr {exp(30.0 * \$vg - 100.0 / 3.0 * pow(\$vg - $centre, 3))}"
        lassign [double $body [list lacet::figures::peak $values 0.0 1.8 1.8]] peak vg edge
        list [format %.5f $peak] [format %.4f $vg] $edge
    }
} -result {{30.00000 0.3025 0} {30.00000 1.5025 0}}

# Treetop on 5 V

test figures-treetop-7 {the V_S steps scale with VDD on the 5 V device} -body {
    # 0.2 V * 5 / 1.8 = 0.555556 V a step
    lmap entry [lacet::figures::treetop $values 5.0] {format %.6f [dict get $entry vs]}
} -result {0.000000 0.555556 1.111111 1.666667 2.222222 2.777778}

# Held-out errors

test figures-held-1 {the worst error is found first or last} -body {
    set model [lacet::acm::current $values 1.8 1.8 0.0]
    set good [list 1.8 1.8 0.0 [expr {$model / 1.01}] 1]
    set bad [list 1.8 1.8 0.0 [expr {$model / 1.04}] 1]
    lmap points [list [list $bad $good] [list $good $bad]] {
        format %.4f [dict get [lacet::figures::held_out $values $points] worst_pct]
    }
} -result {4.0000 4.0000}

test figures-held-2 {subthreshold errors are in decades, largest and median} -body {
    set model [lacet::acm::current $values 0.2 1.0 0.0]
    set above [list 1.8 1.8 0.0 [lacet::acm::current $values 1.8 1.8 0.0] 1]
    set points [list $above]
    foreach factor {10.0 1.0 0.5} {
        lappend points [list 0.2 1.0 0.0 [expr {$model * $factor}] 0]
    }
    set figures [lacet::figures::held_out $values $points]
    list [format %.4f [dict get $figures worst_decades]] [format %.4f [dict get $figures median_decades]]
} -result {1.0000 0.3010}

# Errors of 1, 4 and 2 % give a median of 2 %, and a fourth of 3 % gives
# the mean of 2 and 3 %. The worst point names its curve kind.
test figures-held-4 {the median above threshold, odd and even counts, in either order} -body {
    set model [lacet::acm::current $values 1.8 1.8 0.0]
    set points [lmap error {1.01 1.04 1.02} kind {transfer_linear output_forward transfer_saturation} {
        list 1.8 1.8 0.0 [expr {$model / $error}] 1 $kind
    }]
    set four [concat $points [list [list 1.8 1.8 0.0 [expr {$model / 1.03}] 1 output_reverse]]]
    lmap list [list $points [lreverse $points] $four [lreverse $four]] {
        set figures [lacet::figures::held_out $values $list]
        list [format %.4f [dict get $figures median_pct]] [lindex [dict get $figures worst_at] 3]
    }
} -result {{2.0000 output_forward} {2.0000 output_forward} {2.5000 output_forward} {2.5000 output_forward}}

test figures-held-3 {no held-out point above threshold fails} -body {
    lacet::figures::held_out $values [list [list 0.2 1.0 0.0 1e-12 0]]
} -returnCodes error -match glob -result {evaluator: held_out: no held-out point*}

# Limits, each with a case just past it

proc figures {worst {ratios {4.0 4.0}} {rise 0.4} {highest 0.8}} {
    dict create held_out [dict create worst_pct $worst] oddness 0.0 \
        continuity [lmap ratio $ratios {dict create vg 1.8 ratio $ratio}] \
        treetop [dict create least_rise $rise highest_over_limit $highest]
}

set long [dict create flavour nfet_01v8 l 4.0]
set short [dict create flavour nfet_01v8 l 0.15]
set high [dict create flavour nfet_g5v0d10v5 l 0.5]

test figures-limit-1 {5.01 % misses on a long device and 4.99 % passes} -body {
    list [llength [lacet::figures::misses $long [figures 5.01]]] [llength [lacet::figures::misses $long [figures 4.99]]]
} -result {1 0}

test figures-limit-2 {minimum length allows 10 %, for the 5 V device at 0.5 um too} -body {
    lmap device [list $short $high] {
        list [llength [lacet::figures::misses $device [figures 10.01]]] [llength [lacet::figures::misses $device [figures 9.99]]]
    }
} -result {{1 0} {1 0}}

test figures-limit-3 {continuity ratios of 2.99 and 5.01 miss, 3.01 and 4.99 pass} -body {
    lmap pair {{2.99 4.0} {4.0 5.01} {3.01 4.99}} {llength [lacet::figures::misses $long [figures 1.0 $pair]]}
} -result {1 1 0}

test figures-limit-4 {a falling treetop, a peak at 1/(m phi_t) and a peak on an edge miss} -body {
    set edge [figures 1.0]
    dict set edge treetop edges 1
    list [llength [lacet::figures::misses $long [figures 1.0 {4 4} -0.01]]] \
        [llength [lacet::figures::misses $long [figures 1.0 {4 4} 0.4 1.0]]] \
        [llength [lacet::figures::misses $long $edge]]
} -result {1 1 1}

cleanupTests
