# Levenberg-Marquardt fitting

namespace eval ::lacet::lm {
    variable loaded 0
    variable who lacet::lm::minimize
}

# Load the step solver once
proc ::lacet::lm::require {} {
    variable loaded
    if {$loaded} {
        return
    }
    set path [file join [::lacet::root] build lmsolve liblmsolve.so]
    if {![file exists $path]} {
        ::lacet::fail $path file "the step solver is missing, run make lmsolve"
    }
    if {[catch {load $path Lmsolve} message]} {
        ::lacet::fail $path file "the step solver cannot be loaded ($message), run make lmsolve"
    }
    set loaded 1
}

# Read an option value that must be a finite number
proc ::lacet::lm::option_number {option value} {
    variable who
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) == Inf} {
        ::lacet::fail $who $option "not a finite number: '$value'"
    }
    return $number
}

# Call the residual command and check its answer
proc ::lacet::lm::residuals {command parameters count iteration} {
    return [check [{*}$command $parameters] $count $iteration]
}

proc ::lacet::lm::check {values count iteration} {
    variable who
    if {[llength $values] != $count} {
        ::lacet::fail $who "iteration $iteration" \
            "the residual list has [llength $values] values, expected $count"
    }
    cost $values $iteration
    return $values
}

# Half the sum of squares, which fails on a value that is not a finite number
proc ::lacet::lm::cost {residuals {iteration 0}} {
    variable who
    if {[catch {lmsolve::cost $residuals} result]} {
        ::lacet::fail $who "iteration $iteration" [regsub {^lmsolve::cost: } $result ""]
    }
    return $result
}

# Clamp a parameter list into its bounds
proc ::lacet::lm::clamp {parameters bounds} {
    if {![llength $bounds]} {
        return $parameters
    }
    set result {}
    foreach value $parameters bound $bounds {
        lassign $bound low high
        lappend result [expr {min(max($value, $low), $high)}]
    }
    return $result
}

# Build the jacobian by forward differences, stepping backward at an upper bound
proc ::lacet::lm::jacobian {command parameters residuals bounds relative iteration} {
    set count [llength $residuals]
    set shifted {}
    set steps {}
    set index 0
    foreach value $parameters {
        set step [expr {max($relative * abs($value), 1e-9)}]
        if {[llength $bounds] && $value + $step > [lindex $bounds $index 1]} {
            set step [expr {-$step}]
        }
        set trial [lreplace $parameters $index $index [expr {$value + $step}]]
        lappend shifted [residuals $command $trial $count $iteration]
        lappend steps $step
        incr index
    }
    return [lmsolve::differences $shifted $residuals $steps]
}

proc ::lacet::lm::minimize {residualCommand start args} {
    variable who
    require

    # Read the options
    set options [dict create -iterations 200 -tolerance 1e-10 -step 1e-6 -lambda 1e-3 -bounds {}]
    if {[llength $args] % 2} {
        ::lacet::fail $who options "expected option and value pairs, not '$args'"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            ::lacet::fail $who $option "unknown option, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $option $value
    }
    set iterations [dict get $options -iterations]
    if {![string is integer -strict $iterations] || $iterations < 1} {
        ::lacet::fail $who -iterations "must be a positive integer, not '$iterations'"
    }
    set tolerance [option_number -tolerance [dict get $options -tolerance]]
    set relative [option_number -step [dict get $options -step]]
    set lambda [option_number -lambda [dict get $options -lambda]]
    if {$tolerance < 0} {
        ::lacet::fail $who -tolerance "must not be negative, not $tolerance"
    }
    if {$relative <= 0} {
        ::lacet::fail $who -step "must be positive, not $relative"
    }
    # A lambda of zero could never grow on a rejected step
    if {$lambda <= 0} {
        ::lacet::fail $who -lambda "must be positive, not $lambda"
    }

    # Check the start and its bounds
    if {![llength $start]} {
        ::lacet::fail $who start "the parameter list is empty"
    }
    set parameters {}
    foreach value $start {
        lappend parameters [option_number start $value]
    }
    set bounds [dict get $options -bounds]
    if {[llength $bounds] && [llength $bounds] != [llength $parameters]} {
        ::lacet::fail $who -bounds "has [llength $bounds] pairs for [llength $parameters] parameters"
    }
    set checked {}
    set index 0
    foreach bound $bounds {
        set value [lindex $parameters $index]
        incr index
        if {[llength $bound] != 2} {
            ::lacet::fail $who -bounds "pair $index is not a low and a high value: '$bound'"
        }
        lassign $bound low high
        set low [option_number "-bounds pair $index" $low]
        set high [option_number "-bounds pair $index" $high]
        if {$low > $high} {
            ::lacet::fail $who -bounds "pair $index has its low $low above its high $high"
        }
        if {$value < $low || $value > $high} {
            ::lacet::fail $who start "parameter $index is $value, outside its bounds $low to $high"
        }
        lappend checked [list $low $high]
    }
    set bounds $checked

    # Evaluate the start as iteration 0
    set residuals [{*}$residualCommand $parameters]
    set count [llength $residuals]
    if {$count < 1} {
        ::lacet::fail $who "iteration 0" "the residual command gave no values"
    }
    check $residuals $count 0
    set cost [cost $residuals 0]

    set iteration 0
    set history {}
    set reason ""
    while {$reason eq ""} {
        if {$iteration >= $iterations} {
            set reason count
            break
        }
        # Stop on an exact fit, where no step can lower the cost
        if {$cost == 0} {
            set reason tolerance
            break
        }
        incr iteration
        set rows [jacobian $residualCommand $parameters $residuals $bounds $relative $iteration]

        # Try steps until one lowers the cost
        while 1 {
            if {[catch {lmsolve::step $rows $residuals $lambda} delta options]} {
                # A rank-deficient jacobian with a small lambda, or normal equations that
                # overflow, count as a rejected step
                if {[lrange [dict get $options -errorcode] 0 1] ni {{LMSOLVE SINGULAR} {LMSOLVE RANGE}}} {
                    return -options $options $delta
                }
                set trial $parameters
                set trialCost Inf
            } else {
                set trial {}
                foreach value $parameters change $delta {
                    lappend trial [expr {$value + $change}]
                }
                set trial [clamp $trial $bounds]

                # Stop on a step that moves no parameter, since the cost cannot change
                if {$trial eq $parameters} {
                    set reason tolerance
                    break
                }
                set trialResiduals [residuals $residualCommand $trial $count $iteration]
                set trialCost [cost $trialResiduals $iteration]
            }

            if {$trialCost < $cost} {
                set decrease [expr {($cost - $trialCost) / $cost}]
                set parameters $trial
                set residuals $trialResiduals
                set cost $trialCost
                set lambda [expr {max($lambda / 10.0, 1e-12)}]
                if {$decrease < $tolerance} {
                    set reason tolerance
                }
                break
            }
            set lambda [expr {$lambda * 10.0}]
            if {$lambda > 1e12} {
                set reason lambda
                break
            }
        }
        lappend history $cost
    }

    return [dict create parameters $parameters cost $cost iterations $iteration \
        reason $reason history $history]
}
