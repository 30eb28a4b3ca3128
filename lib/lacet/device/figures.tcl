# Device figures on the evaluator

namespace eval ::lacet::figures {}

# Gummel circuit bias: V_D and V_S about 0.3 VDD, V_X apart
proc ::lacet::figures::gummel {values vg vdd vx} {
    set mid [expr {0.3 * $vdd}]
    return [::lacet::acm::current $values $vg [expr {$mid + $vx / 2.0}] [expr {$mid - $vx / 2.0}]]
}

# Oddness: largest I(V_X) + I(-V_X) and I(0), over the largest current
proc ::lacet::figures::oddness {values vdd {steps 60}} {
    set worst 0.0
    set largest 0.0
    foreach vg [list $vdd [expr {$vdd / 2.0}]] {
        set zero [expr {abs([gummel $values $vg $vdd 0.0])}]
        set worst [expr {max($worst, $zero)}]
        for {set k 1} {$k <= $steps} {incr k} {
            set vx [expr {0.6 * $vdd * $k / $steps}]
            set forward [gummel $values $vg $vdd $vx]
            set reverse [gummel $values $vg $vdd [expr {-$vx}]]
            set worst [expr {max($worst, abs($forward + $reverse))}]
            set largest [expr {max($largest, abs($forward), abs($reverse))}]
        }
    }
    if {$largest <= 0} {
        ::lacet::fail evaluator oddness "no current on the Gummel circuit"
    }
    return [expr {$worst / $largest}]
}

# Bisect for the point where a rising function of x reaches a level
proc ::lacet::figures::bisect {function low high level} {
    for {set k 0} {$k < 80} {incr k} {
        set x [expr {($low + $high) / 2.0}]
        if {[{*}$function $x] < $level} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Charge spread q_s - q_d on the Gummel circuit at one V_X
proc ::lacet::figures::spread {values vg vdd vx} {
    set mid [expr {0.3 * $vdd}]
    lassign [::lacet::acm::bias $values $vg [expr {$mid + $vx / 2.0}] [expr {$mid - $vx / 2.0}]] - - - qs qd
    return [expr {$qs - $qd}]
}

# Step h at which the source and drain charges differ by the given spread
proc ::lacet::figures::step {values vg vdd spread} {
    set high [expr {0.6 * $vdd}]
    if {[spread $values $vg $vdd $high] < $spread} {
        ::lacet::fail evaluator step "charges never differ by $spread at V_G = $vg V"
    }
    return [bisect [list spread $values $vg $vdd] 0.0 $high $spread]
}

# Source charge at the Gummel midpoint for one V_G
proc ::lacet::figures::midpoint_charge {values vdd vg} {
    set mid [expr {0.3 * $vdd}]
    return [lindex [::lacet::acm::bias $values $vg $mid $mid] 3]
}

# Smaller of phi_t and the saturation voltage at V_X = 0
proc ::lacet::figures::knee {values vg vdd} {
    set qs [midpoint_charge $values $vdd $vg]
    lassign $values - - - - - zeta - - ideality - - - - - phit
    set qsat [::lacet::acm::saturation $qs $zeta]
    return [expr {min($phit, $phit * ($qs - $qsat + $ideality * log($qs / $qsat)))}]
}

# Jump of the one-sided second differences across V_X = 0
proc ::lacet::figures::jump {values vg vdd h} {
    set zero [gummel $values $vg $vdd 0.0]
    set right [expr {[gummel $values $vg $vdd [expr {2 * $h}]] - 2.0 * [gummel $values $vg $vdd $h] + $zero}]
    set left [expr {$zero - 2.0 * [gummel $values $vg $vdd [expr {-$h}]] + [gummel $values $vg $vdd [expr {-2 * $h}]]}]
    return [expr {($right - $left) / ($h * $h)}]
}

# Gate voltage that puts the Gummel midpoint at a charge level
proc ::lacet::figures::gate_for_charge {values vdd level} {
    set high [expr {5.0 * $vdd}]
    if {[midpoint_charge $values $vdd $high] < $level} {
        ::lacet::fail evaluator continuity "no gate voltage up to $high V reaches q = $level"
    }
    return [bisect [list midpoint_charge $values $vdd] -5.0 $high $level]
}

# Continuity ratio J(h)/J(h/4) in strong inversion, with h set from delta
proc ::lacet::figures::continuity {values vdd {spread ""}} {
    if {$spread eq ""} {
        set spread [expr {$::lacet::acm::delta / 4.0}]
    }
    set ratios {}
    # the biases are set by inversion level, q = 10 and 30 at the midpoint,
    # because in weak inversion the cubic term of I(V_X) can pass through
    # zero and the ratio then says nothing of the smoothing
    foreach level {10.0 30.0} {
        set vg [gate_for_charge $values $vdd $level]
        set h [expr {min([step $values $vg $vdd $spread], [knee $values $vg $vdd] / 8.0)}]
        set fine [jump $values $vg $vdd [expr {$h / 4.0}]]
        if {$fine == 0} {
            ::lacet::fail evaluator continuity "no second-derivative jump at V_G = $vg V, h = $h V"
        }
        lappend ratios [dict create level $level vg $vg h $h ratio [expr {[jump $values $vg $vdd $h] / $fine}]]
    }
    return $ratios
}

# Peak of g_m/I_D over V_G from V_S to V_S + VDD, and whether it sits on an edge
proc ::lacet::figures::peak {values vs vd vdd} {
    set points 360
    set best -1.0
    set at 0
    for {set k 1} {$k < $points} {incr k} {
        set ratio [efficiency $values [expr {$vs + $vdd * $k / $points}] $vd $vs]
        if {$ratio > $best} {
            set best $ratio
            set at $k
        }
    }
    set edge [expr {$at == 1 || $at == $points - 1}]

    # refine by golden section inside the grid step on each side
    set low [expr {$vs + $vdd * ($at - 1) / $points}]
    set high [expr {$vs + $vdd * ($at + 1) / $points}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 40} {incr k} {
        set a [expr {$high - $golden * ($high - $low)}]
        set b [expr {$low + $golden * ($high - $low)}]
        if {[efficiency $values $a $vd $vs] > [efficiency $values $b $vd $vs]} {
            set high $b
        } else {
            set low $a
        }
    }
    set vg [expr {($low + $high) / 2.0}]
    return [list [expr {max($best, [efficiency $values $vg $vd $vs])}] $vg $edge]
}

# g_m/I_D by a central difference
proc ::lacet::figures::efficiency {values vg vd vs} {
    set dv 1e-5
    set up [::lacet::acm::current $values [expr {$vg + $dv}] $vd $vs]
    set down [::lacet::acm::current $values [expr {$vg - $dv}] $vd $vs]
    set centre [::lacet::acm::current $values $vg $vd $vs]
    return [expr {($up - $down) / (2.0 * $dv * $centre)}]
}

# Treetop peaks at V_S = 0 to 1 V in 0.2 V steps, scaled with VDD
proc ::lacet::figures::treetop {values vdd} {
    set scale [expr {$vdd / 1.8}]
    set peaks {}
    foreach step {0 1 2 3 4 5} {
        set vs [expr {0.2 * $step * $scale}]
        lassign [peak $values $vs $vdd $vdd] value vg edge
        lappend peaks [dict create vs $vs vg $vg peak $value edge $edge]
    }
    return $peaks
}

# Smallest rise between neighbouring peaks, the highest peak times m phi_t,
# and the count of peaks that sit on the edge of their search
proc ::lacet::figures::treetop_summary {peaks phit {ideality 1.0}} {
    set rise Inf
    set highest 0.0
    set edges 0
    set previous ""
    foreach entry $peaks {
        set value [dict get $entry peak]
        if {$previous ne ""} {
            set rise [expr {min($rise, $value - $previous)}]
        }
        set highest [expr {max($highest, $value * $ideality * $phit)}]
        if {[dict exists $entry edge] && [dict get $entry edge]} {
            incr edges
        }
        set previous $value
    }
    if {$previous eq "" || [llength $peaks] < 2} {
        ::lacet::fail evaluator treetop "fewer than two peaks"
    }
    return [dict create least_rise $rise highest_over_limit $highest edges $edges]
}

# Held-out errors: worst relative error above threshold, log10 errors below
proc ::lacet::figures::held_out {values points} {
    set worst 0.0
    set worstAt ""
    set decades {}
    set errors {}
    set above 0
    foreach point $points {
        lassign $point vg vd vs id isAbove kind
        set model [::lacet::acm::current $values $vg $vd $vs]
        if {$isAbove} {
            incr above
            set error [expr {abs($model - $id) / abs($id)}]
            lappend errors $error
            if {$error > $worst || $worstAt eq ""} {
                set worst $error
                set worstAt [list $vg $vd $vs $kind]
            }
        } else {
            lappend decades [expr {$model * $id > 0 ? abs(log10($model / $id)) : Inf}]
        }
    }
    if {$above == 0} {
        ::lacet::fail evaluator held_out "no held-out point above threshold"
    }
    set count [llength $decades]
    if {$count == 0} {
        set largest 0.0
        set median 0.0
    } else {
        set largest [tcl::mathfunc::max {*}$decades]
        set median [median $decades]
    }
    return [dict create worst_pct [expr {100.0 * $worst}] worst_at $worstAt above $above \
        median_pct [expr {100.0 * [median $errors]}] below $count worst_decades $largest \
        median_decades $median]
}

proc ::lacet::figures::median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    return [expr {[llength $sorted] % 2 ? [lindex $sorted $middle]
        : ([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Limit of the held-out worst error: 10 % at the flavour's minimum length, else 5 %
proc ::lacet::figures::limit_pct {device} {
    set minimum [expr {[dict get $device flavour] eq "nfet_g5v0d10v5" ? 0.5 : 0.15}]
    return [expr {[dict get $device l] <= $minimum + 1e-9 ? 10.0 : 5.0}]
}

# Reasons why a device misses, empty when it passes every limit
proc ::lacet::figures::misses {device figures} {
    set reasons {}
    set limit [limit_pct $device]
    set worst [dict get $figures held_out worst_pct]
    if {$worst > $limit} {
        lappend reasons [format "held-out worst error %.2f %% over the %g %% limit" $worst $limit]
    }
    set oddness [dict get $figures oddness]
    if {$oddness > 1e-9} {
        lappend reasons [format "oddness %.3g over 1e-9" $oddness]
    }
    foreach entry [dict get $figures continuity] {
        set ratio [dict get $entry ratio]
        if {$ratio < 3.0 || $ratio > 5.0} {
            lappend reasons [format "continuity ratio %.3f at V_G = %.3f V outside 3 to 5" $ratio [dict get $entry vg]]
        }
    }
    set summary [dict get $figures treetop]
    if {[dict get $summary least_rise] <= 0} {
        lappend reasons [format "treetop falls by %.3g /V" [expr {-[dict get $summary least_rise]}]]
    }
    if {[dict get $summary highest_over_limit] >= 1.0} {
        lappend reasons [format "treetop peak %.4f of 1/(m phi_t)" [dict get $summary highest_over_limit]]
    }
    if {[dict exists $summary edges] && [dict get $summary edges] > 0} {
        lappend reasons "[dict get $summary edges] treetop peaks on the edge of their search"
    }
    return $reasons
}
