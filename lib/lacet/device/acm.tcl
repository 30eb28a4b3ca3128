# ACM evaluator

namespace eval ::lacet::acm {
    # parameter order of a set; positive ones are fitted through their logarithm
    variable names {vt0 gamma phi is sigma zeta lambda theta ideality phit}
    variable positive {gamma phi is zeta lambda theta ideality}
    # smoothing of |q_s - q_d| in units of the pinch-off charge
    variable delta 0.01
    # sharpness of the smooth maximum that applies the saturation bound
    variable sharpness 16.0
}

proc ::lacet::acm::names {} {
    variable names
    return $names
}

# Check a parameter dict and return it as a list in the fixed order
proc ::lacet::acm::pack {parameters} {
    variable names
    variable positive
    set values {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            ::lacet::fail parameters $name "missing from the parameter set"
        }
        set value [::lacet::number parameters $name [dict get $parameters $name]]
        if {$name in $positive && $value <= 0} {
            ::lacet::fail parameters $name "must be positive, not $value"
        }
        lappend values $value
    }
    if {[lindex $values end] < 0.01 || [lindex $values end] > 0.04} {
        ::lacet::fail parameters phit "thermal voltage [lindex $values end] V is outside 10 to 40 mV"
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
    lassign $values vt0 gamma phi is sigma zeta lambda theta ideality phit
    set vp0 [pinchoff0 $vt0 $gamma $phi $phit $vg]
    set n [slope $gamma $phi $phit $vp0]
    set vp [expr {$vp0 + $sigma / $n * ($vd + $vs)}]
    set qs [charge [expr {($vp - $vs) / $phit}] $ideality]
    set qd [charge [expr {($vp - $vd) / $phit}] $ideality]
    return [list $vp0 $n $vp $qs $qd]
}

# Drain current in amperes, drain to source through the channel
proc ::lacet::acm::current {values vg vd vs} {
    variable delta
    lassign $values vt0 gamma phi is sigma zeta lambda theta ideality phit
    lassign [bias $values $vg $vd $vs] vp0 n vp qs qd
    set n0 [slope $gamma $phi $phit 0.0]

    # mobility falls with the mean channel charge, and Q'_A with mobility
    set mobility [expr {1.0 / (1.0 + $theta * $phit * ($qs + $qd) / 2.0)}]

    # channel-length modulation beyond the saturation voltage
    set qm [smax $qs $qd]
    set qsat [saturation $qm [expr {$zeta * $mobility}]]
    set vdsat [expr {$phit * ($qm - $qsat + $ideality * log($qm / $qsat))}]
    set vds [expr {sqrt(($vd - $vs) * ($vd - $vs) + $phit * $phit)}]
    set knee [expr {4.0 * $phit}]
    set shortening [expr {1.0 + $lambda * $knee * softplus(($vds - $vdsat) / $knee)}]
    set zetaEq [expr {$zeta * $mobility * $shortening}]

    # saturation bound on each end, symmetric in source and drain
    set qse [smax $qs [saturation $qd $zetaEq]]
    set qde [smax $qd [saturation $qs $zetaEq]]

    # velocity saturation with the smoothed |Q'_F - Q'_R|
    set difference [expr {$qse - $qde}]
    set smooth [expr {sqrt($difference * $difference + $delta * $delta) - $delta}]

    return [expr {$is * $n / $n0 * $mobility * $shortening \
        * $difference * ($qse + $qde + 2.0) / (1.0 + $zetaEq * $smooth)}]
}
