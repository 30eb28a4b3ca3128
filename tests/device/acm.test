package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file dirname [file normalize [info script]]]]

# One parameter set for every hand calculation below
set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}]

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# Evaluate in a child interpreter with a patch from tests/faults applied to a
# copy of the evaluator, as the planted faults are
proc patched {patch script} {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lacet-acm-[pid]]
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

test acm-pack-1 {a parameter set with a name missing fails} -body {
    lacet::acm::pack {vt0 0.45 gamma 0.7}
} -returnCodes error -match glob -result {parameters: phi: missing*}

test acm-pack-2 {a garbled value fails} -body {
    lacet::acm::pack {vt0 0.45 gamma nan phi 0.85 is 2e-6 sigma 0.04 zeta 0.5 lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}
} -returnCodes error -match glob -result {parameters: gamma: not a finite number*}

test acm-pack-3 {a positive parameter at zero fails} -body {
    lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 0 sigma 0.04 zeta 0.5 lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}
} -returnCodes error -match glob -result {parameters: is: must be positive*}

# Equation 1 in normalised form is q - 1 + m ln q = (V_P - V_C)/phi_t, with
# the subthreshold ideality m = 1 in the paper
test acm-charge-1 {the charge solver at -40 phi_t keeps the subthreshold slope} -body {
    set low [lacet::acm::charge -40.0]
    set lower [lacet::acm::charge -41.0]
    # q is about e^(u + 1) there, so one phi_t lower divides it by e
    list [near [expr {$low - 1 + log($low)}] -40.0 1e-14] [near [expr {$low / $lower}] [expr {exp(1.0)}] 1e-12]
} -result {1 1}

test acm-charge-2 {the charge solver at +60 phi_t does not overflow} -body {
    set high [lacet::acm::charge 60.0]
    # q + ln q = 61 gives q = 56.9476... (q = 56.947, ln q = 4.042)
    list [near [expr {$high - 1 + log($high)}] 60.0 1e-15] [expr {$high > 56.9 && $high < 57.0}]
} -result {1 1}

test acm-charge-3 {the charge solver is exact at pinch-off} -body {
    lacet::acm::charge 0.0
} -result 1.0

test acm-charge-4 {with m = 1.2 the subthreshold slope is 1/m per phi_t} -body {
    # q - 1 + 1.2 ln q = -40 gives q = 7.681205e-15, and e^(1/1.2) per phi_t
    set low [lacet::acm::charge -40.0 1.2]
    set lower [lacet::acm::charge -41.0 1.2]
    list [near $low 7.68120468520e-15 1e-10] [near [expr {$low / $lower}] [expr {exp(1.0 / 1.2)}] 1e-12]
} -result {1 1}

test acm-charge-5 {with m = 1.2 the solver reaches +60 phi_t} -body {
    # q - 1 + 1.2 ln q = 60 gives q = 56.16603
    near [lacet::acm::charge 60.0 1.2] 56.1660255443 1e-10
} -result 1

# Weak inversion, V_G = 0.3 V, V_D = 1.0 V, V_S = 0:
#   V_G' = V_G - V_T0 + phi + gamma sqrt(phi) = 1.345368, kept by the softplus
#   V_P0 = V_G' - phi - gamma (sqrt(V_G' + gamma^2/4) - gamma/2) = -0.1077210
#   n = 1 + gamma / (2 sqrt(phi + V_P0 + 4 phi_t)) = 1.380642, n0 (V_P0 = 0) = 1.358489
#   V_P = V_P0 + sigma/n (V_D + V_S) = -0.07874895 (equation 2)
#   q_s solves q - 1 + 1.2 ln q = V_P/phi_t = -3.052285, so q_s = 0.1584552
#   q_d at (V_P - 1)/phi_t = -41.81198 is 1.697e-15
#   mobility factor 1/(1 + theta (phi_t (q_s + q_d)/2 + eta depletion)) = 0.9995914,
#   eta = 0
#   CLM: V_DSsat = phi_t (q - q_sat + m ln(q/q_sat)) = 0.03566 V, excess
#   x = 4 phi_t softplus((V_DS' - V_DSsat)/(4 phi_t)) = 0.9646770 V,
#   L/L_eq = 1 + lambda V_E ln(1 + x/V_E) = 1.096421, zeta mu/mu0 L/L_eq = 0.5479866
#   equation 6 bounds q_d from below: q_d,eff = q_sat(q_s) = 0.05788337
#   I_D = I_S n/n0 mu/mu0 L/L_eq (i_f - i_r)/(1 + zeta_eq |q_s - q_d|_smooth)
#       = 4.729527e-7 A
test acm-current-weak {drain current in weak inversion against the hand value} -body {
    near [lacet::acm::current $values 0.3 1.0 0.0] 4.72952712606e-7 1e-9
} -result 1

# Moderate inversion, V_G = 0.6 V, V_D = 0.05 V, V_S = 0:
#   V_P0 = 0.1096397, n = 1.339496, V_P = 0.1111328
#   q_s = 3.728323 (u = 4.307473), q_d = 2.346155 (u = 2.369488)
#   mobility 0.9845697, zeta_eq = 0.4954528, L/L_eq = 1.006435
#   the smooth maximum lifts q_d to 2.348916 because q_sat(q_s) is 0.78 q_d
#   I_D = 1.2971281e-5 A
test acm-current-moderate {drain current in moderate inversion against the hand value} -body {
    near [lacet::acm::current $values 0.6 0.05 0.0] 1.29712809249e-5 1e-9
} -result 1

# Strong inversion in saturation at minimum length, V_G = V_D = 1.8 V, V_S = 0:
#   V_P0 = 1.034443, n = 1.248255, V_P = 1.092123
#   q_s = 38.93606, q_d = 2.7e-10, mobility 0.9087150
#   q_sat(q_s) with zeta mu/mu0 is 28.65976 (equation 6), V_DSsat = 0.2746 V
#   excess x = 1.525569 V, L/L_eq = 1.152441, zeta_eq = 0.5236201 (equation 4b),
#   q_d,eff = 29.30848, |q_s - q_d|_smooth = 9.627586, so 1 + zeta_eq 9.628 = 6.041
#   I_D = 2.156289e-4 A; without the Q'_A term it would be 6 times larger
test acm-current-saturation {drain current at minimum L in saturation against the hand value} -body {
    near [lacet::acm::current $values 1.8 1.8 0.0] 2.15628884982e-4 1e-9
} -result 1

# DIBL, equation 2, at V_G = 1.2 V:
#   V_P0 = 0.5632166, n = 1 + 0.7/(2 sqrt(0.85 + 0.5632166 + 0.1032)) = 1.284223
#   with V_D + V_S = 1.4 V the shift is sigma/n 1.4 = 0.04360614 V, upward
test acm-dibl-direction {DIBL raises the pinch-off voltage as the drain rises} -body {
    set rest [lindex [lacet::acm::bias $values 1.2 0.0 0.0] 2]
    set raised [lindex [lacet::acm::bias $values 1.2 1.0 0.4] 2]
    set low [lacet::acm::current $values 0.3 0.9 0.0]
    set high [lacet::acm::current $values 0.3 1.8 0.0]
    list [expr {$raised > $rest}] [expr {$high > $low}]
} -result {1 1}

test acm-dibl-shift {the DIBL shift is sigma/n (V_D + V_S) with n from gamma and phi} -body {
    set rest [lindex [lacet::acm::bias $values 1.2 0.0 0.0] 2]
    set raised [lindex [lacet::acm::bias $values 1.2 1.0 0.4] 2]
    near [expr {$raised - $rest}] 0.0436061436056 1e-9
} -result 1

test acm-odd-1 {the current is exactly zero at V_DS = 0} -body {
    lacet::acm::current $values 1.8 0.54 0.54
} -result 0.0

test acm-odd-2 {swapping drain and source negates the current} -body {
    expr {[lacet::acm::current $values 1.2 0.7 0.2] + [lacet::acm::current $values 1.2 0.2 0.7]}
} -result 0.0

test acm-saturation-1 {equation 6 keeps its digits at long L and deep weak inversion} -body {
    # zeta q (q + 2)/(1 + zeta (q + 1) + sqrt(...)) is 2 zeta q/(2 + 2 zeta)
    # there: 0.002 1e-20 / 1.002 = 1.996008e-23
    near [lacet::acm::saturation 1e-20 0.002] 1.996007984e-23 1e-9
} -result 1

test acm-pinchoff-1 {V_P0 rises with V_G below the closed form's flat band} -body {
    # with V_T0 = 0.761, gamma = 0.227, phi = 0.135 V_G' is negative below
    # V_G = 0.54 V; every step up in V_G must still raise V_P0
    set previous -Inf
    set rising 1
    for {set k 0} {$k <= 60} {incr k} {
        set vp0 [lacet::acm::pinchoff0 0.761 0.227 0.135 0.0258 [expr {$k * 0.01}]]
        if {!($vp0 > $previous) || $vp0 <= -0.135} {
            set rising 0
        }
        set previous $vp0
    }
    set rising
} -result 1

test acm-smax-1 {the smooth maximum is the same in both orders} -body {
    list [expr {[lacet::acm::smax 3.0 1.5] == [lacet::acm::smax 1.5 3.0]}] \
        [near [lacet::acm::smax 3.0 1.5] 3.0 1e-5] [near [lacet::acm::smax 1.5 3.0] 3.0 1e-5]
} -result {1 1 1}

test acm-smax-2 {the smooth maximum keeps relative accuracy in weak inversion} -body {
    near [lacet::acm::smax 1e-30 5e-31] 1e-30 1e-5
} -result 1

# Fast evaluator of the fit

# A second set with the 5 V device's lower thermal voltage and a larger V_T0
set highVoltage [lacet::acm::pack {vt0 0.85 gamma 0.6 phi 0.78 is 3e-7 sigma 0.028 zeta 0.036
    lambda 0.12 theta 1.0 ideality 1.6 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.025693}]

# A third set with every short-channel term on: log length modulation,
# DIBL with V_DS and the body, depletion in the mobility and R_S
set everyTerm [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.8 theta 0.4 ideality 1.2 ve 0.3 eta 2.0 sigmad 0.03 kd 0.5 rs 300.0 phit 0.0258}]

test acm-fast-1 {the fast evaluator gives the Tcl currents to the bit in every region} -body {
    lacet::lm::require
    set unequal 0
    set count 0
    foreach set [list $values $highVoltage $everyTerm] scale {1.0 2.7778 1.0} {
        set biases {}
        foreach vg {0 0.3 0.6 0.9 1.2 1.8} {
            foreach {vd vs} {0.05 0 1.8 0 0 1.8 0.4 0.4 0.9 0.2 0.2 0.9 0 0.6} {
                lappend biases [lmap voltage [list $vg $vd $vs] {expr {$voltage * $scale}}]
            }
        }
        foreach fast [lmsolve::currents $set $biases] bias $biases {
            incr count
            if {$fast != [lacet::acm::current $set {*}$bias]} {
                incr unequal
            }
        }
    }
    list $count $unequal
} -result {126 0}

foreach {name set points message} {
    fourteen-values {0.45 0.7 0.85 2e-6 0.04 0.5 0.1 0.2 1.2 1000.0 0 0 0 0} {{1 1 0}} {14 values, expected 15}
    word-value {0.45 0.7 0.85 2e-6 sigma 0.5 0.1 0.2 1.2 1000.0 0 0 0 0 0.0258} {{1 1 0}} {value 5 is not a finite number: sigma}
    two-voltages {0.45 0.7 0.85 2e-6 0.04 0.5 0.1 0.2 1.2 1000.0 0 0 0 0 0.0258} {{1 1}} {point 1 is not three voltages: 1 1}
    word-voltage {0.45 0.7 0.85 2e-6 0.04 0.5 0.1 0.2 1.2 1000.0 0 0 0 0 0.0258} {{1 1 0} {1 x 0}} {point 2 holds a value that is not a finite number: 1 x 0}
    negative-ideality {0.45 0.7 0.85 2e-6 0.04 0.5 0.1 0.2 -1.2 1000.0 0 0 0 0 0.0258} {{1 1 0}} {point 1 (1 1 0) gives no finite current}
} {
    test acm-fast-bad-$name "bad input to the fast evaluator fails: $name" -body {
        lacet::lm::require
        lmsolve::currents $set $points
    } -returnCodes error -result "lmsolve::currents: $message"
}

puts "short-channel terms"

# A p-channel-like set beside the n-channel one of every term
set everyTermP [lacet::acm::pack {vt0 0.9 gamma 0.5 phi 0.8 is 4e-7 sigma 0.02 zeta 0.3
    lambda 0.5 theta 0.6 ideality 1.3 ve 0.5 eta 1.0 sigmad 0.05 kd 1.0 rs 700.0 phit 0.0258}]

# Each term alone and all of them, on a grid about the Gummel midpoint that
# holds V_DS = 0, for both sets
test acm-terms-odd {the current is exactly odd for each new term and their sum, and zero at V_DS = 0} -body {
    set broken {}
    set count 0
    foreach base [list $everyTerm $everyTermP] label {n p} {
        set plain [lacet::acm::unpack $base]
        foreach name {ve eta sigmad kd rs} {
            dict set plain $name [dict get $::lacet::acm::off $name]
        }
        set sets [dict create all $base]
        foreach term {ve eta sigmad rs} {
            set one $plain
            dict set one $term [dict get [lacet::acm::unpack $base] $term]
            if {$term eq "sigmad"} {
                dict set one kd [dict get [lacet::acm::unpack $base] kd]
            }
            dict set sets $term [lacet::acm::pack $one]
        }
        dict for {term set} $sets {
            foreach vg {0 0.4 0.9 1.8} {
                foreach vx {-1.2 -0.3 -1e-3 0 1e-3 0.3 1.2} {
                    set vd [expr {0.54 + $vx / 2.0}]
                    set vs [expr {0.54 - $vx / 2.0}]
                    set forward [lacet::acm::current $set $vg $vd $vs]
                    set reverse [lacet::acm::current $set $vg $vs $vd]
                    incr count
                    if {$forward != -$reverse || ($vx == 0 && $forward != 0.0)} {
                        lappend broken "$label $term $vg $vx"
                    }
                }
            }
        }
    }
    list $count $broken
} -result {280 {}}

# R_S in series with the channel at V_G = 1.8 V and V_DS = 0.1 mV, where the
# channel is a conductance G = f(V_DS)/V_DS = 3.6888 mS of the set with every
# term: I = G V_DS / (1 + 2 G R_S) = 1.14798e-7 A with 2 G R_S = 2.213; twice
# R_S gives 36 % less and R_S at one end only 52 % more
test acm-series-hand {the steps of R_S against a conductance in series with a resistor at each end} -body {
    set channel [lacet::acm::intrinsic $everyTerm 1.8 1e-4 0.0]
    set conductance [expr {$channel / 1e-4}]
    set hand [expr {$conductance * 1e-4 / (1.0 + 2.0 * $conductance * 300.0)}]
    list [format %.5g $conductance] [near [lacet::acm::current $everyTerm 1.8 1e-4 0.0] $hand 2e-4] \
        [near [lacet::acm::current $everyTerm 1.8 1e-4 0.0] 1.14798e-7 1e-4]
} -result {0.0036888 1 1}

# In saturation the channel is far from a conductance, so the steps are
# checked against I = f(V_D - I R_S, V_S + I R_S) solved by bisection
test acm-series-bisection {the steps of R_S settle on the solution in saturation} -body {
    set low 0.0
    set high [lacet::acm::intrinsic $everyTerm 1.8 1.8 0.0]
    for {set k 0} {$k < 80} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle - [lacet::acm::inner $everyTerm 1.8 1.8 0.0 $middle] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list [near [lacet::acm::current $everyTerm 1.8 1.8 0.0] $middle 1e-9] \
        [expr {[lacet::acm::residual $everyTerm 1.8 1.8 0.0] < 1e-9}]
} -result {1 1}

# The bound of R_S on this 1 um device is 400 ohm. This set conducts more
# than any fitted one (3.7 mS at V_G = 1.8 V in the linear region, so
# 2 G R_S = 2.2 at 300 ohm), and its hardest bias is there: at 300 ohm the
# steps leave 9e-8 of the current, and at 2 kohm 4.1 times it
test acm-series-unsettled {R_S far past its bound leaves a residual above the bench row's bound} -body {
    set far [lacet::acm::pack [dict replace [lacet::acm::unpack $everyTerm] rs 2000.0]]
    list [expr {[lacet::acm::residual $everyTerm 1.8 0.05 0.0] < 1e-6}] \
        [expr {[lacet::acm::residual $far 1.8 0.05 0.0] > 1e-6}]
} -result {1 1}

# Length modulation at the saturation point of the hand values above, whose
# excess over V_DSsat is x = 1.525569 V: with V_E = 1e6 the log term is
# lambda x (1 - x / (2 V_E)), within 1e-6 of the straight line; with
# V_E = 0.3 V it is lambda V_E ln(1 + x/V_E) = 0.1 0.3 ln(6.085231) = 0.054176
test acm-clm-limit {the log length term tends to the straight line for large V_E} -body {
    set large [lacet::acm::pack [dict replace [lacet::acm::unpack $values] ve 1e6]]
    set small [lacet::acm::pack [dict replace [lacet::acm::unpack $values] ve 0.3]]
    set straight [expr {1.0 + 0.1 * 1.5255692366572946}]
    list [near [lindex [lacet::acm::channel $large 1.8 1.8 0.0] 3] $straight 1e-6] \
        [near [lindex [lacet::acm::channel $small 1.8 1.8 0.0] 3] 1.054176 1e-6]
} -result {1 1}

# DIBL with V_DS at V_G = 1.2 V, V_D = 1.0 V, V_S = 0.4 V, n = 1.284223:
#   V_DS' = sqrt(0.6^2 + phi_t^2) = 0.6005544, V_B = (1.4 - 0.6005544)/2 = 0.3997228
#   sigma_d (1 + k_d V_B)(V_DS' - phi_t)/n = 0.03 x 1.199861 x 0.5747544 / 1.284223
#   = 0.01610995 V, upward, and the same with drain and source swapped
test acm-dibl-vds {the V_DS part of DIBL raises the pinch-off voltage by the hand value} -body {
    set without [lacet::acm::pack [dict replace [lacet::acm::unpack $everyTerm] sigmad 0.0]]
    set rest [lindex [lacet::acm::bias $without 1.2 1.0 0.4] 2]
    set raised [lindex [lacet::acm::bias $everyTerm 1.2 1.0 0.4] 2]
    set swapped [lindex [lacet::acm::bias $everyTerm 1.2 0.4 1.0] 2]
    list [near [expr {$raised - $rest}] 0.01610995 1e-6] [expr {$swapped == $raised}] \
        [expr {[lacet::acm::current $everyTerm 0.3 1.8 0.0] > [lacet::acm::current $without 0.3 1.8 0.0]}]
} -result {1 1 1}

# U1: at every corner of the fit's box for the parameters that reach the
# mobility, from V_G = 0 to VDD at V_S = 0 and 0.8 V, V_D at V_S and at VDD
test acm-mobility-box {the mobility factor stays in (0, 1] over the corners of the parameter box} -body {
    set names {vt0 gamma phi sigma theta ideality eta sigmad kd}
    set outside {}
    set count 0
    for {set corner 0} {$corner < (1 << [llength $names])} {incr corner} {
        set set [lacet::acm::unpack $everyTerm]
        foreach name $names bit [lsearch -all -inline -not [split [format %09b $corner] ""] {}] {
            dict set set $name [lindex [dict get $::lacet::fit::bounds $name] $bit]
        }
        set set [lacet::acm::pack $set]
        foreach vs {0.0 0.8} {
            foreach vd [list $vs 1.8] {
                for {set step 0} {$step <= 18} {incr step} {
                    set vg [expr {0.1 * $step}]
                    lassign [lacet::acm::bias $set $vg $vd $vs] - - vp qs qd
                    set factor [lacet::acm::mobility $set $vp $qs $qd]
                    incr count
                    if {!($factor > 0.0 && $factor <= 1.0)} {
                        lappend outside [list $corner $vg $vd $vs $factor]
                    }
                }
            }
        }
    }
    list $count [lrange $outside 0 4]
} -result {38912 {}}

puts "charges"

# Capacitance parameters {w l cox cov cj pb mj}: W = 1 um, L = 0.15 um,
# C'ox = 8 fF/um^2, 0.25 fF overlap per side, 0.1 fF junction at zero bias
set geometry {1e-6 0.15e-6 8e-3 2.5e-16 1e-16 0.8 0.4}

# U5: the kit's models put the series resistance in the current only, so
# the charges stay at the terminal voltages whatever R_S is
test acm-charges-series {the charges at one terminal bias do not change with R_S} -body {
    set without [lacet::acm::pack [dict replace [lacet::acm::unpack $everyTerm] rs 0.0]]
    set with [lacet::acm::pack [dict replace [lacet::acm::unpack $everyTerm] rs 900.0]]
    list [expr {[lacet::acm::charges $without $geometry 1.8 1.8 0.0] eq [lacet::acm::charges $with $geometry 1.8 1.8 0.0]}] \
        [expr {[lacet::acm::current $with 1.8 1.8 0.0] < 0.9 * [lacet::acm::current $without 1.8 1.8 0.0]}]
} -result {1 1}

# Equations 9 and 13 with q_f = 3, q_r = 1, so a = q_f + 1 - k, b = q_r + 1 - k:
#   k = 0:   a = 4, b = 2, total (2/3)(16 + 8 + 4)/6 - 1 = 19/9 = 2.111111,
#            drain (2/15)(128 + 128 + 96 + 24)/36 - 1/2 = 0.8925926
#   k = 0.5: a = 3.5, b = 1.5, total (2/3)(19.75/5) - 0.5 = 2.133333,
#            drain (2/15)(216.625/25) - 0.25 = 0.9053333
test acm-partition-1 {the inversion charge and its drain share against the hand values} -body {
    lmap k {0.0 0.5} {
        lmap value [lacet::acm::partition 3.0 1.0 $k] {format %.7f $value}
    }
} -result {{2.1111111 0.8925926} {2.1333333 0.9053333}}

# Equation 8 makes u = q + 1 - k fall from a at the source to b at the
# drain with u^2 linear in x, so x/L = (a^2 - u^2)/(a^2 - b^2). The charge
# and the drain's Ward-Dutton share x/L are integrated over u by Simpson's
# rule, with dx/L = 2u du/(a^2 - b^2).
test acm-partition-2 {equations 9 and 13 equal the integrals of the charge along the channel} -body {
    set worst 0.0
    foreach {qf qr k} {3.0 1.0 0.0  40.0 0.2 0.15  0.01 0.002 0.0  12.0 9.0 2.0} {
        set a [expr {$qf + 1.0 - $k}]
        set b [expr {$qr + 1.0 - $k}]
        set span [expr {$a * $a - $b * $b}]
        set intervals 2000
        set h [expr {($a - $b) / $intervals}]
        set total 0.0
        set drain 0.0
        for {set i 0} {$i <= $intervals} {incr i} {
            set u [expr {$b + $i * $h}]
            set weight [expr {$i == 0 || $i == $intervals ? 1 : ($i % 2 ? 4 : 2)}]
            set q [expr {$u - 1.0 + $k}]
            set dx [expr {2.0 * $u / $span * $h / 3.0}]
            set total [expr {$total + $weight * $q * $dx}]
            set drain [expr {$drain + $weight * ($a * $a - $u * $u) / $span * $q * $dx}]
        }
        lassign [lacet::acm::partition $qf $qr $k] formulaTotal formulaDrain
        set worst [expr {max($worst, abs($formulaTotal - $total) / $total, abs($formulaDrain - $drain) / $drain)}]
    }
    expr {$worst < 1e-9}
} -result 1

test acm-partition-3 {a long channel in strong-inversion saturation gives the drain 40 %} -body {
    lassign [lacet::acm::partition 1e4 0.0 0.0] total drain
    format %.4f [expr {$drain / $total}]
} -result 0.4000

test acm-charges-1 {the four terminal charges add up to zero} -body {
    set worst 0.0
    foreach bias {{1.8 1.8 0} {0.6 0.05 0} {0.3 1.0 0} {1.2 0.2 0.9} {-0.3 0.5 0.5} {1.8 -0.2 0}} {
        set charges [lacet::acm::charges $values $geometry {*}$bias]
        set scale [tcl::mathfunc::max {*}[lmap charge $charges {expr {abs($charge)}}]]
        set worst [expr {max($worst, abs([tcl::mathop::+ {*}$charges]) / $scale)}]
    }
    expr {$worst < 1e-14}
} -result 1

test acm-charges-2 {at V_DS = 0 the drain and source charges are equal} -body {
    lassign [lacet::acm::charges $values $geometry 1.5 0.3 0.3] qg qd qs qb
    near $qd $qs 1e-14
} -result 1

test acm-charges-3 {swapping drain and source swaps their charges} -body {
    set worst 0.0
    foreach bias {{1.8 1.8 0} {0.6 0.05 0} {0.3 1.0 0.2} {1.2 0.2 0.9}} {
        lassign $bias vg vd vs
        lassign [lacet::acm::charges $values $geometry $vg $vd $vs] qg qd qs qb
        lassign [lacet::acm::charges $values $geometry $vg $vs $vd] swappedG swappedD swappedS swappedB
        foreach {first second} [list $qd $swappedS $qs $swappedD $qg $swappedG] {
            set worst [expr {max($worst, abs($first - $second) / abs($first))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

# Far below threshold at V_G = -0.5 V the channel holds no charge, so
# Q_G = W L C'ox gamma sqrt(phi + V_P0 + 4 phi_t) (equations 11 and 12):
#   the softplus argument is (V_G - V_T0 + phi + gamma sqrt(phi))/(4 phi_t) = 5.28457,
#   V_G' = 0.5458899, V_P0 = -0.6313959, dV_P0/dV_G = 0.9949564 (1 - 0.4278853) = 0.5690078
#   C_gg = W L C'ox gamma / (2 sqrt(phi + V_P0 + 4 phi_t)) dV_P0/dV_G = 1.2e-15 x 0.3510674
#        = 4.212809e-16 F, plus 0.5 fF of overlap
test acm-capacitance-1 {the gate capacitance below threshold against the hand value} -body {
    set capacitances [lacet::acm::capacitances $values $geometry -0.5 0.0 0.0]
    near [expr {[dict get $capacitances cgg] - 5e-16}] 4.2128088e-16 1e-5
} -result 1

test acm-capacitance-2 {the overlap adds once to C_gd and C_gs and twice to C_gg} -body {
    set without [lacet::acm::capacitances $values [lreplace $geometry 3 3 0.0] 1.2 1.0 0.1]
    set with [lacet::acm::capacitances $values $geometry 1.2 1.0 0.1]
    lmap kind {cgg cgd cgs cdb} {
        format %.6g [expr {round(1e6 * ([dict get $with $kind] - [dict get $without $kind]) / 2.5e-16) / 1e6}]
    }
} -result {2 1 1 0}

# The junction capacitance at 1 V reverse bias is
# C_j0 (1 + V/PB)^-MJ = 1e-16 x 2.25^-0.4 = 7.229812e-17 F
test acm-junction-1 {the junction capacitance at reverse bias against the hand value} -body {
    set capacitances [lacet::acm::capacitances $values [lreplace $geometry 3 3 0.0] -0.5 1.0 0.0]
    set without [lacet::acm::capacitances $values [lreplace $geometry 3 4 0.0 0.0] -0.5 1.0 0.0]
    near [expr {[dict get $capacitances cdb] - [dict get $without cdb]}] 7.2298118e-17 1e-6
} -result 1

# Past the forward edge at -PB/2 = -0.4 V the capacitance goes on linearly:
#   C(-0.4 V) = C_j0 0.5^-0.4 = 1.319508e-16 F, dC/dV = -(MJ/PB) C(-0.4 V) / 0.5
#   = -1.319508e-16 F/V, so at V = -0.6 V C = 1.319508e-16 + 0.2 x 1.319508e-16
#   = 1.583410e-16 F
test acm-junction-3 {the junction capacitance past the forward edge against the hand value} -body {
    set capacitances [lacet::acm::capacitances $values [lreplace $geometry 3 3 0.0] -0.5 -0.6 0.0]
    set without [lacet::acm::capacitances $values [lreplace $geometry 3 4 0.0 0.0] -0.5 -0.6 0.0]
    near [expr {[dict get $capacitances cdb] - [dict get $without cdb]}] 1.5834097e-16 1e-6
} -result 1

test acm-junction-2 {the junction charge and capacitance are continuous at the forward edge} -body {
    set edge -0.4
    set step 1e-9
    set below [lacet::acm::junction 1e-16 0.8 0.4 [expr {$edge - $step}]]
    set above [lacet::acm::junction 1e-16 0.8 0.4 [expr {$edge + $step}]]
    set slopeBelow [expr {($below - [lacet::acm::junction 1e-16 0.8 0.4 [expr {$edge - 1e-4}]]) / (1e-4 - $step)}]
    set slopeAbove [expr {([lacet::acm::junction 1e-16 0.8 0.4 [expr {$edge + 1e-4}]] - $above) / (1e-4 - $step)}]
    list [near $above $below 1e-6] [near $slopeAbove $slopeBelow 1e-3] [lacet::acm::junction 1e-16 0.8 0.4 0.0]
} -result {1 1 0.0}

test acm-charges-4 {a capacitance set with the grading coefficient at 1 fails} -body {
    lacet::acm::pack_capacitance {cox 8e-3 cov 2.5e-16 cj 1e-16 pb 0.8 mj 1.0}
} -returnCodes error -result {parameters: mj: must be between 0 and 1, not 1.0}

test acm-charges-5 {a capacitance set with a garbled value fails} -body {
    lacet::acm::pack_capacitance {cox 8e-3 cov x cj 1e-16 pb 0.8 mj 0.4}
} -returnCodes error -match glob -result {parameters: cov: not a finite number*}

test acm-charges-6 {a capacitance set with a name missing fails} -body {
    lacet::acm::pack_capacitance {cox 8e-3 cov 2.5e-16 cj 1e-16 pb 0.8}
} -returnCodes error -result {parameters: mj: missing from the capacitance set}

cleanupTests
