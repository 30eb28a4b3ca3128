# Staged ACM fit

namespace eval ::lacet::fit {
    # bounds of each parameter; positive ones are fitted through their logarithm
    variable bounds {
        vt0    {-0.5 2.0}
        gamma  {0.02 4.0}
        phi    {0.2 2.0}
        is     {1e-10 1e-2}
        sigma  {0.0 0.3}
        zeta   {1e-4 20.0}
        lambda {1e-5 5.0}
        theta  {1e-5 5.0}
        ideality {1.0 3.0}
    }
    variable iterations 200
    # measured on nfet_01v8 at L = 4 um: tolerances of 1e-4, 1e-6 and 1e-12
    # end with the same held-out worst error to four digits
    variable tolerance 1e-6
    # residual of a model current of the wrong sign, in natural-log units
    variable wrong_sign 10.0
    variable context
}

# Thermal voltage at a temperature in degrees Celsius
proc ::lacet::fit::thermal {temp} {
    # CODATA 2018 exact k and q
    return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
}

# Residual of one point: relative above threshold, log ratio below
proc ::lacet::fit::residual {model measured above} {
    variable wrong_sign
    if {$above} {
        return [expr {($model - $measured) / $measured}]
    }
    if {$model * $measured <= 0} {
        return $wrong_sign
    }
    return [expr {log($model / $measured)}]
}

# Residuals of the points in the context for a vector of free values
proc ::lacet::fit::residuals {free} {
    variable context
    set values [dict get $context values]
    foreach index [dict get $context free] value $free {
        set name [lindex [::lacet::acm::names] $index]
        if {$name in $::lacet::acm::positive} {
            set value [expr {exp($value)}]
        }
        lset values $index $value
    }
    set result {}
    foreach point [dict get $context points] {
        lassign $point vg vd vs id above
        lappend result [residual [::lacet::acm::current $values $vg $vd $vs] $id $above]
    }
    return $result
}

# Run one LM stage with some parameters free
proc ::lacet::fit::stage {values names points} {
    variable context
    variable bounds
    variable iterations
    variable tolerance
    set free {}
    set start {}
    set limits {}
    foreach name $names {
        set index [lsearch -exact [::lacet::acm::names] $name]
        lappend free $index
        set value [lindex $values $index]
        lassign [dict get $bounds $name] low high
        if {$name in $::lacet::acm::positive} {
            lappend start [expr {log($value)}]
            lappend limits [list [expr {log($low)}] [expr {log($high)}]]
        } else {
            lappend start $value
            lappend limits [list $low $high]
        }
    }
    if {[llength $points] < [llength $names]} {
        ::lacet::fail fit stage "[llength $points] points for [llength $names] parameters ($names)"
    }
    set context [dict create values $values free $free points $points]
    set result [::lacet::lm::minimize ::lacet::fit::residuals $start \
        -iterations $iterations -tolerance $tolerance -bounds $limits]
    foreach index $free value [dict get $result parameters] {
        set name [lindex [::lacet::acm::names] $index]
        lset values $index [expr {$name in $::lacet::acm::positive ? exp($value) : $value}]
    }
    dict set result values $values
    return $result
}

# Slopes of ln I_D against V_G between neighbouring points of a curve
proc ::lacet::fit::log_slopes {curve} {
    set slopes {}
    foreach left [lrange $curve 0 end-1] right [lrange $curve 1 end] {
        lassign $left vg0 id0
        lassign $right vg1 id1
        if {$id0 > 0 && $id1 > 0 && $vg1 > $vg0} {
            lappend slopes [list $vg1 $id1 [expr {log($id1 / $id0) / ($vg1 - $vg0)}]]
        }
    }
    return $slopes
}

# Starting values from simple extractions on the V_S = 0 saturation curve
proc ::lacet::fit::start {device curve} {
    set name [dict get $device name]
    set phit [thermal [dict get $device temp]]
    set slopes [log_slopes $curve]
    if {[llength $slopes] < 3} {
        ::lacet::fail $name start "fewer than three rising points on the saturation curve"
    }

    # slope factor from the steepest subthreshold slope
    set peak 0
    for {set k 1} {$k < [llength $slopes]} {incr k} {
        if {[lindex $slopes $k 2] > [lindex $slopes $peak 2]} {
            set peak $k
        }
    }
    set best [lindex $slopes $peak 2]
    set n [expr {max(1.05, min(2.5, 1.0 / ($phit * $best)))}]

    # V_T0 and I_S where g_m/I_D falls to two thirds of its peak, at i_f = 3
    set vt0 ""
    foreach entry [lrange $slopes $peak end] {
        lassign $entry vg id slope
        if {$slope < 2.0 / 3.0 * $best} {
            set vt0 $vg
            set is [expr {$id / 3.0}]
            break
        }
    }
    if {$vt0 eq ""} {
        ::lacet::fail $name start "g_m/I_D never falls to 2/3 of its peak"
    }
    set phi 0.8
    set gamma [expr {2.0 * ($n - 1.0) * sqrt($phi + 4.0 * $phit)}]
    return [::lacet::acm::pack [dict create vt0 $vt0 gamma $gamma phi $phi is $is \
        sigma 0.02 zeta 0.1 lambda 0.05 theta 0.1 ideality 1.1 phit $phit]]
}

# Fit points of the given kinds: {vg vd vs id above}, the held-out ones left out
proc ::lacet::fit::training {classified kinds {low 0} {high Inf}} {
    set points {}
    foreach point $classified {
        if {[dict get $point held] || ![dict get $point kept] || [dict get $point kind] ni $kinds} {
            continue
        }
        set id [dict get $point id]
        if {abs($id) < $low || abs($id) > $high} {
            continue
        }
        lappend points [list [dict get $point vg] [dict get $point vd] [dict get $point vs] $id [dict get $point above]]
    }
    return $points
}

# Held-out points of every kind, for the figures
proc ::lacet::fit::held {classified} {
    set points {}
    foreach point $classified {
        if {[dict get $point held] && [dict get $point kept]} {
            lappend points [list [dict get $point vg] [dict get $point vd] [dict get $point vs] \
                [dict get $point id] [dict get $point above]]
        }
    }
    return $points
}

# Fit one device in stages, then jointly
proc ::lacet::fit::run {device classified} {
    set name [dict get $device name]
    set threshold [::lacet::sweep::threshold $device]
    set curve {}
    foreach point $classified {
        if {[dict get $point kind] eq "transfer_saturation" && [dict get $point step] == 0
                && [dict get $point kept] && ![dict get $point held]} {
            lappend curve [list [dict get $point vg] [dict get $point id]]
        }
    }
    set values [start $device $curve]
    set stages [list [dict create name start values $values]]

    set linear {transfer_linear}
    set saturation {transfer_saturation}
    set output {output_forward output_reverse}
    set plan [list \
        threshold [list {vt0 gamma phi is ideality} [training $classified $linear 0 [expr {$threshold * 10}]]] \
        mobility [list {is theta} [training $classified $linear $threshold]] \
        dibl [list {sigma vt0} [training $classified $saturation]] \
        output [list {zeta lambda} [training $classified $output]] \
        joint [list {vt0 gamma phi is sigma zeta lambda theta ideality} [training $classified [concat $linear $saturation $output]]]]
    foreach {stage setting} $plan {
        lassign $setting free points
        ::lacet::progress "$name: stage $stage, [llength $free] parameters on [llength $points] points"
        set result [stage $values $free $points]
        set values [dict get $result values]
        lappend stages [dict create name $stage values $values cost [dict get $result cost] \
            iterations [dict get $result iterations] reason [dict get $result reason] points [llength $points]]
    }
    return [dict create device $device values $values stages $stages]
}

proc ::lacet::fit::path {name} {
    return [::lacet::build_dir fits $name.params]
}

# Fit one device from its sweep file and write its parameter file
proc ::lacet::fit::device {name} {
    set started [clock milliseconds]

    # Take only a DEVICE of the set, so a path never reaches the file names
    ::lacet::devices::select [list $name]
    set sweepPath [::lacet::sweep::path $name]
    set sweep [::lacet::sweep::read $sweepPath]
    set device [dict get $sweep device]
    if {[dict get $device name] ne $name} {
        ::lacet::fail $sweepPath device "names [dict get $device name], not $name"
    }
    set classified [::lacet::sweep::classify $device [dict get $sweep points]]
    set result [run $device $classified]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set lines [list "# generated by lacet fit $name from its sweep file, sha256 [::lacet::sha256_file $sweepPath]"]
    lappend lines "device $name"
    lappend lines "seconds $seconds"
    foreach parameter [::lacet::acm::names] value [dict get $result values] {
        lappend lines [format "parameter %s %.17g" $parameter $value]
    }
    foreach stage [lrange [dict get $result stages] 1 end] {
        lappend lines [format "stage %s cost %.10g iterations %d reason %s points %d" [dict get $stage name] \
            [dict get $stage cost] [dict get $stage iterations] [dict get $stage reason] [dict get $stage points]]
    }
    ::lacet::write_atomic [path $name] "[join $lines \n]\n"
    set last [lindex [dict get $result stages] end]
    ::lacet::progress "$name: fitted in [format %.1f $seconds] s, joint stage ended on [dict get $last reason] after [dict get $last iterations] iterations"
    return [path $name]
}

# Read a parameter file strictly
proc ::lacet::fit::read {path} {
    set result [dict create parameters [dict create] stages {}]
    set number 0
    foreach line [split [string trimright [::lacet::read_text $path] \n] \n] {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set words [split $line " "]
        switch -- [lindex $words 0] {
            device {
                dict set result device [lindex $words 1]
            }
            seconds {
                dict set result seconds [::lacet::number $path "line $number" [lindex $words 1]]
            }
            parameter {
                lassign $words - parameter value
                if {[llength $words] != 3 || $parameter ni [::lacet::acm::names]} {
                    ::lacet::fail $path "line $number" "unparsable parameter line: $line"
                }
                dict set result parameters $parameter [::lacet::number $path "line $number $parameter" $value]
            }
            stage {
                if {[llength $words] != 10} {
                    ::lacet::fail $path "line $number" "unparsable stage line: $line"
                }
                dict lappend result stages [dict create name [lindex $words 1] {*}[lrange $words 2 end]]
            }
            default {
                ::lacet::fail $path "line $number" "unparsable line: $line"
            }
        }
    }
    foreach key {device seconds} {
        if {![dict exists $result $key]} {
            ::lacet::fail $path $key "missing"
        }
    }
    if {[llength [dict get $result stages]] == 0} {
        ::lacet::fail $path stage "no stage lines"
    }
    dict set result values [::lacet::acm::pack [dict get $result parameters]]
    return $result
}
