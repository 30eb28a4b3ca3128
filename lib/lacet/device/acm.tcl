# ACM evaluator

namespace eval ::lacet::acm {
    # parameter order of a set; positive ones are fitted through their logarithm
    variable names {vt0 gamma phi is sigma zeta lambda theta ideality ve eta sigmad kd rs phit}
    variable positive {gamma phi is zeta lambda theta ideality ve}
    # parameters of the short-channel terms, each with the value that turns its term off
    variable off {ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0}
    # secant steps that solve the series resistance, a fixed count
    variable steps 5
    # smoothing of |q_s - q_d| in units of the pinch-off charge
    variable delta 0.01
    # sharpness of the smooth maximum that applies the saturation bound
    variable sharpness 16.0
    # capacitance parameters of a set, in the model card's order
    variable capacitanceNames {cox cov cj pb mj}
    # junction forward bias, in built-in voltages, past which its capacitance is linear
    variable forward 0.5
    # voltage step of the central differences
    variable step 1e-4
}

proc ::lacet::acm::names {} {
    variable names
    return $names
}

# Values of a parameter dict in a fixed order, each present and a number
proc ::lacet::acm::ordered {parameters names set file} {
    return [lmap name $names {
        if {![dict exists $parameters $name]} {
            ::lacet::fail $file $name "missing from the $set set"
        }
        ::lacet::number $file $name [dict get $parameters $name]
    }]
}

# Check a parameter dict and return it as a list in the fixed order
proc ::lacet::acm::pack {parameters {file parameters}} {
    variable names
    variable positive
    set values [ordered $parameters $names parameter $file]
    foreach name $names value $values {
        if {$name in $positive && $value <= 0} {
            ::lacet::fail $file $name "must be positive, not $value"
        }
        if {$name in {eta sigmad rs} && $value < 0} {
            ::lacet::fail $file $name "must not be negative, not $value"
        }
    }
    if {[lindex $values end] < 0.01 || [lindex $values end] > 0.04} {
        ::lacet::fail $file phit "thermal voltage [lindex $values end] V is outside 10 to 40 mV"
    }
    return $values
}

proc ::lacet::acm::unpack {values} {
    variable names
    set parameters [dict create]
    foreach name $names value $values {
        dict set parameters $name $value
    }
    return $parameters
}

proc ::lacet::acm::capacitance_names {} {
    variable capacitanceNames
    return $capacitanceNames
}

# Check a capacitance parameter dict and return it as a list in the fixed order
proc ::lacet::acm::pack_capacitance {parameters {file parameters}} {
    variable capacitanceNames
    set values [ordered $parameters $capacitanceNames capacitance $file]
    foreach name $capacitanceNames value $values {
        if {$name eq "mj" ? ($value <= 0 || $value >= 1) : $value <= 0} {
            set range [expr {$name eq "mj" ? "between 0 and 1" : "positive"}]
            ::lacet::fail $file $name "must be $range, not $value"
        }
    }
    return $values
}

namespace eval ::lacet::acm::tcl::mathfunc {}

# ln(1 + e^x) without overflow
proc ::lacet::acm::tcl::mathfunc::softplus {x} {
    if {$x > 0} {
        return [expr {$x + log(1.0 + exp(-$x))}]
    }
    return [expr {log(1.0 + exp($x))}]
}

# Solve q - 1 + m ln q = u for the normalised charge q
proc ::lacet::acm::charge {u {m 1.0}} {
    # q = m W(e^((u + 1)/m)/m) for the Lambert W; start from Winitzki's
    # approximation of W, then take a fixed count of Newton steps on
    # x = ln q, which converge to the last bit from -60 to +100 phi_t
    # far below zero 1 + e^y rounds to 1, so e^y itself starts the search
    set y [expr {($u + 1.0) / $m - log($m)}]
    set soft [expr {$y > -20 ? softplus($y) : exp($y)}]
    set x [expr {log($m * $soft * (1.0 - log(1.0 + $soft) / (2.0 + $soft)))}]
    set y [expr {$u + 1.0}]
    foreach step {1 2 3 4 5} {
        set e [expr {exp($x)}]
        set x [expr {$x - ($e + $m * $x - $y) / ($e + $m)}]
    }
    return [expr {exp($x)}]
}

# Closed-form pinch-off voltage at V_D = V_S = 0
proc ::lacet::acm::pinchoff0 {vt0 gamma phi phit vg} {
    # a softplus of width 4 phi_t keeps V_G' positive, so V_P0 stays above
    # -phi and rises with V_G where the fitted V_T0 puts V_G' below zero
    set width [expr {4.0 * $phit}]
    set shifted [expr {$width * softplus(($vg - $vt0 + $phi + $gamma * sqrt($phi)) / $width)}]
    return [expr {$shifted - $phi - $gamma * (sqrt($shifted + $gamma * $gamma / 4.0) - $gamma / 2.0)}]
}

proc ::lacet::acm::slope {gamma phi phit vp0} {
    return [expr {1.0 + $gamma / (2.0 * sqrt($phi + $vp0 + 4.0 * $phit))}]
}

# Saturation charge of the far end for a near-end charge q (equation 6)
proc ::lacet::acm::saturation {q zeta} {
    set a [expr {1.0 / $zeta}]
    set b [expr {$q + 1.0}]
    # the difference of two near-equal terms loses digits for small q, so
    # it is written as a quotient
    return [expr {$q * ($q + 2.0) / ($a + $b + sqrt($a * $a + 2.0 * $a * $b + 1.0))}]
}

# Smooth maximum of two positive charges, exact in both orders
proc ::lacet::acm::smax {a b} {
    variable sharpness
    set m [expr {max($a, $b)}]
    set p $sharpness
    return [expr {$m * pow(pow($a / $m, $p) + pow($b / $m, $p), 1.0 / $p)}]
}

# Bias point: pinch-off, slope factor and the two charges
proc ::lacet::acm::bias {values vg vd vs} {
    lassign $values vt0 gamma phi is sigma zeta lambda theta ideality ve eta sigmad kd rs phit
    set vp0 [pinchoff0 $vt0 $gamma $phi $phit $vg]
    set n [slope $gamma $phi $phit $vp0]

    # DIBL of equation 2, and a part that grows with V_DS and with the lower
    # end's voltage; V_DS' and V_B are unchanged when source and drain swap
    set vds [expr {sqrt(($vd - $vs) * ($vd - $vs) + $phit * $phit)}]
    set vb [expr {($vd + $vs - $vds) / 2.0}]
    set vp [expr {$vp0 + $sigma / $n * ($vd + $vs) + $sigmad * (1.0 + $kd * $vb) * ($vds - $phit) / $n}]
    set qs [charge [expr {($vp - $vs) / $phit}] $ideality]
    set qd [charge [expr {($vp - $vd) / $phit}] $ideality]
    return [list $vp0 $n $vp $qs $qd $vds]
}

# Mobility factor: theta times the mean inversion charge and eta times the
# rise of the depletion charge above its value at psi = phi, at the mean
# surface potential psi; both softplus terms keep it from going below zero,
# so the factor stays in (0, 1]
proc ::lacet::acm::mobility {values vp qs qd} {
    lassign $values vt0 gamma phi is sigma zeta lambda theta ideality ve eta sigmad kd rs phit
    set inversion [expr {$phit * ($qs + $qd) / 2.0}]
    set psi [expr {$phit * softplus(($phi + $vp - $inversion) / $phit)}]
    set depletion [expr {$phit * softplus($gamma * (sqrt($psi) - sqrt($phi)) / $phit)}]
    return [expr {1.0 / (1.0 + $theta * ($inversion + $eta * $depletion))}]
}

# Channel state of a bias point: slope factor, the two bounded charges,
# velocity-saturation and length terms
proc ::lacet::acm::channel {values vg vd vs} {
    variable delta
    lassign $values vt0 gamma phi is sigma zeta lambda theta ideality ve eta sigmad kd rs phit
    lassign [bias $values $vg $vd $vs] vp0 n vp qs qd vds
    set mobility [mobility $values $vp $qs $qd]

    # channel-length modulation beyond the saturation voltage, logarithmic
    # in the excess, which tends to lambda times the excess for large V_E
    set qm [smax $qs $qd]
    set qsat [saturation $qm [expr {$zeta * $mobility}]]
    set vdsat [expr {$phit * ($qm - $qsat + $ideality * log($qm / $qsat))}]
    set knee [expr {4.0 * $phit}]
    set excess [expr {$knee * softplus(($vds - $vdsat) / $knee)}]
    set shortening [expr {1.0 + $lambda * $ve * log(1.0 + $excess / $ve)}]
    set zetaEq [expr {$zeta * $mobility * $shortening}]

    # saturation bound on each end, symmetric in source and drain
    set qse [smax $qs [saturation $qd $zetaEq]]
    set qde [smax $qd [saturation $qs $zetaEq]]

    # velocity saturation with the smoothed |Q'_F - Q'_R|
    set difference [expr {$qse - $qde}]
    set smooth [expr {sqrt($difference * $difference + $delta * $delta) - $delta}]
    return [list $vp0 $n $mobility $shortening $zetaEq $qse $qde $difference $smooth $qs $qd]
}

# Drain current of the channel alone, in amperes, at its own end voltages
proc ::lacet::acm::intrinsic {values vg vd vs} {
    lassign $values vt0 gamma phi is sigma zeta lambda theta ideality ve eta sigmad kd rs phit
    lassign [channel $values $vg $vd $vs] vp0 n mobility shortening zetaEq qse qde difference smooth
    set n0 [slope $gamma $phi $phit 0.0]
    return [expr {$is * $n / $n0 * $mobility * $shortening \
        * $difference * ($qse + $qde + 2.0) / (1.0 + $zetaEq * $smooth)}]
}

# Current through the channel between inner ends that the series
# resistance R_S at each end sets apart from the terminals by I R_S
proc ::lacet::acm::inner {values vg vd vs current} {
    set drop [expr {$current * [lindex $values end-1]}]
    return [intrinsic $values $vg [expr {$vd - $drop}] [expr {$vs + $drop}]]
}

# Drain current in amperes, drain to source through the channel and its
# series resistance. I solves g(I) = I - f(V_D - I R_S, V_S + I R_S), f the
# channel's current, by a fixed count of secant steps from I_0 = f(V_D, V_S).
# The first step takes the slope of a channel that conducts I_0 / V_DS, 1 +
# 2 R_S I_0 V_DS / V_DS'^2 with V_DS'^2 = V_DS^2 + phi_t^2, which is exact
# for a linear channel and unchanged when drain and source swap; each later
# one takes the chord through the last two iterates. Every step costs one
# channel evaluation, and a swap of source and drain negates every iterate
# exactly. Two equal residuals leave no chord (at V_DS = 0, or once
# converged) and end the steps.
proc ::lacet::acm::current {values vg vd vs} {
    variable steps
    set current [intrinsic $values $vg $vd $vs]
    set rs [lindex $values end-1]
    if {$rs == 0} {
        return $current
    }
    set phit [lindex $values end]
    set gap [expr {$current - [inner $values $vg $vd $vs $current]}]
    set previous $current
    set vds [expr {$vd - $vs}]
    set current [expr {$current - $gap / (1.0 + 2.0 * $rs * $current * $vds / ($vds * $vds + $phit * $phit))}]
    for {set k 1} {$k < $steps} {incr k} {
        set next [expr {$current - [inner $values $vg $vd $vs $current]}]
        if {$next == $gap} {
            break
        }
        set step [expr {$next * ($current - $previous) / ($next - $gap)}]
        set previous $current
        set gap $next
        set current [expr {$current - $step}]
    }
    return $current
}

# Residual g(I) / I that the steps leave, zero where the current is zero
proc ::lacet::acm::residual {values vg vd vs} {
    set current [current $values $vg $vd $vs]
    if {$current == 0} {
        return 0.0
    }
    return [expr {abs(($current - [inner $values $vg $vd $vs $current]) / $current)}]
}

# Inversion charge and its drain share (equations 9, 10 and 13) in units of
# -W L n C'ox phi_t, from the source-end charge qf to the drain-end charge
# qr, with k the normalised I_D / (W v_lim)
proc ::lacet::acm::partition {qf qr k} {
    set a [expr {$qf + 1.0 - $k}]
    set b [expr {$qr + 1.0 - $k}]
    set total [expr {2.0 / 3.0 * ($a * $a + $a * $b + $b * $b) / ($a + $b) - 1.0 + $k}]
    set drain [expr {2.0 / 15.0 * (2.0 * $a * $a * $a + 4.0 * $a * $a * $b + 6.0 * $a * $b * $b \
        + 3.0 * $b * $b * $b) / (($a + $b) * ($a + $b)) - (1.0 - $k) / 2.0}]
    return [list $total $drain]
}

# Charge of a gate-edge junction at reverse bias v, with the capacitance
# continued linearly past half the built-in voltage in forward bias
proc ::lacet::acm::junction {cj pb mj v} {
    variable forward
    set edge [expr {-$forward * $pb}]
    if {$v >= $edge} {
        return [expr {$cj * $pb / (1.0 - $mj) * (pow(1.0 + $v / $pb, 1.0 - $mj) - 1.0)}]
    }
    set base [expr {1.0 - $forward}]
    set charge [expr {$cj * $pb / (1.0 - $mj) * (pow($base, 1.0 - $mj) - 1.0)}]
    set capacitance [expr {$cj * pow($base, -$mj)}]
    set rise [expr {-$mj / $pb * $capacitance / $base}]
    set step [expr {$v - $edge}]
    return [expr {$charge + $capacitance * $step + $rise * $step * $step / 2.0}]
}

# Terminal charges in coulombs (gate, drain, source, bulk) of a device of
# width w and length l in metres, every voltage referred to the bulk
proc ::lacet::acm::charges {values geometry vg vd vs} {
    lassign $values vt0 gamma phi is sigma zeta lambda theta ideality ve eta sigmad kd rs phit
    lassign $geometry w l cox cov cj pb mj
    variable delta
    lassign [channel $values $vg $vd $vs] vp0 n mobility - - - - - - qs qd

    # The charges take the whole length L and leave the fitted length term
    # out, because it stands for the output conductance and is no physical
    # length: L / L_eq reaches 3.8 on nfet_01v8_l0p15_w0p42_t25 at
    # V_DS = 1.8 V. With L the drain share of equation 13 needs no branch,
    # since the shares of the two ends always add up to the total.
    set zetaCharge [expr {$zeta * $mobility}]
    set front [smax $qs [saturation $qd $zetaCharge]]
    set back [smax $qd [saturation $qs $zetaCharge]]
    set spread [expr {$front - $back}]
    set smooth [expr {sqrt($spread * $spread + $delta * $delta) - $delta}]
    set k [expr {$zetaCharge * $smooth * ($front + $back + 2.0) / (2.0 * (1.0 + $zetaCharge * $smooth))}]
    lassign [partition $front $back $k] total drain

    # intrinsic charges of equations 9 and 11 to 14
    set unit [expr {-$w * $l * $n * $cox * $phit}]
    set qi [expr {$unit * $total}]
    set qd [expr {$unit * $drain}]
    set qs [expr {$qi - $qd}]
    set qb [expr {-($n - 1.0) / $n * $qi - $w * $l * $gamma * $gamma * $cox / (2.0 * ($n - 1.0))}]
    set qg [expr {-$qb - $qi}]

    # overlap and gate-edge junction charges
    set overlapDrain [expr {$cov * ($vg - $vd)}]
    set overlapSource [expr {$cov * ($vg - $vs)}]
    set junctionDrain [junction $cj $pb $mj $vd]
    set junctionSource [junction $cj $pb $mj $vs]
    return [list [expr {$qg + $overlapDrain + $overlapSource}] \
        [expr {$qd - $overlapDrain + $junctionDrain}] \
        [expr {$qs - $overlapSource + $junctionSource}] \
        [expr {$qb - $junctionDrain - $junctionSource}]]
}

# Small-signal capacitances in farads from the charges: C_kj = -dQ_k/dV_j
# and C_jj = dQ_j/dV_j, V_B moving all three bulk-referred voltages the
# other way. Each derivative is the Richardson extrapolation of central
# differences at the step and half of it.
proc ::lacet::acm::capacitances {values geometry vg vd vs} {
    variable step
    set bias [list $vg $vd $vs]
    set columns {}
    foreach index {0 1 2} {
        set estimates {}
        foreach h [list $step [expr {$step / 2.0}]] {
            set up [lreplace $bias $index $index [expr {[lindex $bias $index] + $h}]]
            set down [lreplace $bias $index $index [expr {[lindex $bias $index] - $h}]]
            set high [charges $values $geometry {*}$up]
            set low [charges $values $geometry {*}$down]
            lappend estimates [lmap upper $high lower $low {expr {($upper - $lower) / (2.0 * $h)}}]
        }
        lassign $estimates coarse fine
        lappend columns [lmap wide $coarse narrow $fine {expr {(4.0 * $narrow - $wide) / 3.0}}]
    }
    lassign $columns byGate byDrain bySource
    set byBulk [lmap g $byGate d $byDrain s $bySource {expr {-($g + $d + $s)}}]
    return [dict create \
        cgg [lindex $byGate 0] cgd [expr {-[lindex $byDrain 0]}] cgs [expr {-[lindex $bySource 0]}] \
        cgb [expr {-[lindex $byBulk 0]}] cdd [lindex $byDrain 1] cdg [expr {-[lindex $byGate 1]}] \
        cds [expr {-[lindex $bySource 1]}] cdb [expr {-[lindex $byBulk 1]}] \
        css [lindex $bySource 2] csg [expr {-[lindex $byGate 2]}] csd [expr {-[lindex $byDrain 2]}] \
        csb [expr {-[lindex $byBulk 2]}] cbb [lindex $byBulk 3]]
}
