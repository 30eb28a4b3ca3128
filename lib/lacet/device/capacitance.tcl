# Device capacitances

namespace eval ::lacet::capacitance {
    variable kinds {cgg cgd cgs cdb csb}
    variable columns {vg vd vs cgg cgd cgs cdb csb}
    # bias points as fractions of VDD, each a gate, drain and source level
    variable gates {0 0.25 0.5 0.75 1}
    variable drains {0.1 0.5 1}
    variable sources {0 0.25}
    # well below the kit's resistance and body network corners, so the
    # imaginary current over omega is the quasi-static capacitance
    variable frequency 1e6
    # design target of the worst capacitance error
    variable target_pct 5.0
    # least-squares iterations, the powers of the worst-point passes and
    # their iterations, and the bounds of the junction grading coefficient
    variable iterations 200
    variable powers {4 8 16 32}
    variable pass_iterations 50
    variable grading {0.05 0.95}
    # the two fits of every device: the AC points alone, and the AC points
    # with the three charge swings of ::lacet::swing beside them
    variable fits {ac_only with_swings}
    # Weight of a swing's relative error beside those of the AC points. The
    # passes work on the worst residual, so a swing counts mainly where its
    # error times the weight nears the device's worst AC error. Over the 15
    # DEVICEs, 2 lowers the worst swing error from 73.2 % to 44.7 % and
    # leaves the worst AC error of the set at the AC-only 94.9 %, where 2.5
    # raises that to 97.6 % and 4 to 110 % (pfet_01v8_l0p15_w1_t27).
    variable swing_weight 2.0
    # Fit that read_fit hands to the flow. It follows ::lacet::capacitance::choose
    # over the device set, and the device fit report fails while the two differ.
    variable kept with_swings
}

proc ::lacet::capacitance::kinds {} {
    variable kinds
    return $kinds
}

# Bias points of a device in the n-channel convention, each {vg vd vs}
proc ::lacet::capacitance::plan {device} {
    variable gates
    variable drains
    variable sources
    set vdd [dict get $device vdd]
    set points {}
    foreach source $sources {
        foreach gate $gates {
            foreach drain $drains {
                lappend points [list [expr {$gate * $vdd}] [expr {$drain * $vdd}] [expr {$source * $vdd}]]
            }
        }
    }
    return $points
}

# Column label of a capacitance kind
proc ::lacet::capacitance::label {kind} {
    return "C_[string range $kind 1 end]"
}

# Saturation velocity in m/s from zeta = mu phi_t / (L v_lim) and
# I_S = (W/L) mu n C'ox phi_t^2 / 2, n at pinch-off for V_S = 0
proc ::lacet::capacitance::velocity {device values cox} {
    lassign $values vt0 gamma phi is sigma zeta lambda theta ideality ve eta sigmad kd rs phit
    set n [::lacet::acm::slope $gamma $phi $phit 0.0]
    set width [expr {[dict get $device w] * 1e-6}]
    return [expr {2.0 * $is / ($width * $n * $cox * $phit * $zeta)}]
}

# Width, length and the capacitance parameters in the evaluator's order
proc ::lacet::capacitance::geometry {device capacitances} {
    return [list [expr {[dict get $device w] * 1e-6}] [expr {[dict get $device l] * 1e-6}] {*}$capacitances]
}

proc ::lacet::capacitance::expected {device} {
    variable columns
    return [::lacet::point_keys [llength [plan $device]] $columns]
}

proc ::lacet::capacitance::deck {device} {
    variable frequency
    set plan [plan $device]
    set fields [dict create MODELS [::lacet::kit::model_lines] TEMP [dict get $device temp] \
        FLAVOUR [dict get $device flavour] W [dict get $device w] L [dict get $device l] \
        SIGN [::lacet::sweep::sign $device] POINTS [llength $plan] FREQUENCY $frequency]
    foreach key {GATES DRAINS SOURCES} index {0 1 2} {
        dict set fields $key [join [lmap point $plan {expr {double([lindex $point $index])}}] " "]
    }
    set name [dict get $device name]
    return [dict create name $name expect [expected $device] \
        text [::lacet::runner::deck capacitance.sp "capacitance $name" $fields [::lacet::kit::model_files]]]
}

# Turn the results of one deck into rows {vg vd vs cgg cgd cgs cdb csb}
proc ::lacet::capacitance::points {device log values} {
    variable kinds
    set rows {}
    set n 0
    foreach planned [plan $device] {
        set row {}
        foreach key {vg vd vs} bias $planned {
            ::lacet::sweep::planned_bias $device $log $values $n $key $bias
            lappend row $bias
        }
        foreach kind $kinds {
            lappend row [dict get $values ${kind}_$n]
        }
        lappend rows $row
        incr n
    }
    return $rows
}

proc ::lacet::capacitance::path {name} {
    return [::lacet::build_dir sweeps $name.cap]
}

proc ::lacet::capacitance::fit_path {name} {
    return [::lacet::build_dir fits $name.caps]
}

proc ::lacet::capacitance::format_file {device hash rows} {
    variable columns
    return [::lacet::sweep::result_text "build capacitances" $hash $device $columns $rows 0]
}

# Run the kit decks of some devices and write each capacitance file
proc ::lacet::capacitance::build {{names {}}} {
    set devices [::lacet::devices::select $names]
    ::lacet::progress "capacitances: [llength $devices] devices, LACET_JOBS [::lacet::jobs]"
    foreach entry [::lacet::sweep::run_files $devices ::lacet::capacitance::deck ::lacet::capacitance::points \
            ::lacet::capacitance::format_file ::lacet::capacitance::path] {
        lassign $entry device hash rows
        ::lacet::progress "[dict get $device name]: [llength $rows] capacitance points"
    }
    return [lmap device $devices {path [dict get $device name]}]
}

# Read a capacitance file and check it against the device's plan
proc ::lacet::capacitance::read {path} {
    variable columns
    set table [::lacet::sweep::read_table $path $columns]
    set device [dict get $table device]
    set rows [lmap {item fields} [dict get $table rows] {
        lmap key $columns value $fields {::lacet::number $path "$item $key" $value}
    }]
    set plan [plan $device]
    if {[llength $rows] != [llength $plan]} {
        ::lacet::fail $path points "[llength $rows] points, planned [llength $plan]; `lacet build capacitances` writes the file again"
    }
    foreach row $rows planned $plan index [::lacet::iota [llength $plan]] {
        foreach value [lrange $row 0 2] bias $planned key {vg vd vs} {
            if {abs($value - $bias) > 1e-9 * max(1.0, abs($bias))} {
                ::lacet::fail $path "point $index $key" "$value V, planned $bias V"
            }
        }
        foreach value [lrange $row 3 end] kind [kinds] {
            if {$value <= 0} {
                ::lacet::fail $path "point $index $kind" "not a positive capacitance: $value"
            }
        }
    }
    return [dict create device $device rows $rows]
}

# Model capacitances of one point by kind, from the evaluator's charges
proc ::lacet::capacitance::model {values geometry point} {
    set all [::lacet::acm::capacitances $values $geometry {*}[lrange $point 0 2]]
    return [lmap kind [kinds] {dict get $all $kind}]
}

# Capacitance of the drain or source junction at reverse bias v
proc ::lacet::capacitance::junction {cj pb mj v} {
    set step $::lacet::acm::step
    return [expr {([::lacet::acm::junction $cj $pb $mj [expr {$v + $step}]] \
        - [::lacet::acm::junction $cj $pb $mj [expr {$v - $step}]]) / (2.0 * $step)}]
}

# Relative errors of the model against the kit, one list per point
proc ::lacet::capacitance::errors {values geometry rows} {
    return [lmap row $rows {
        set modelled [model $values $geometry $row]
        lmap model $modelled measured [lrange $row 3 end] {expr {($model - $measured) / $measured}}
    }]
}

# Worst relative error of each kind and where it sits
proc ::lacet::capacitance::worst {rows errors} {
    set result [dict create]
    foreach kind [kinds] index [::lacet::iota [llength [kinds]]] {
        set worst -1.0
        set at {}
        foreach row $rows point $errors {
            set error [expr {abs([lindex $point $index])}]
            if {$error > $worst} {
                set worst $error
                set at [lrange $row 0 2]
            }
        }
        if {$worst < 0} {
            ::lacet::fail capacitances $kind "no points to judge"
        }
        dict set result $kind [dict create worst_pct [expr {100.0 * $worst}] at $at]
    }
    return $result
}

# Fit C'ox, the overlap per side and the junction to the kit capacitances,
# and to the charge swings too when swing holds their terms (swing_terms),
# first by least squares and then by passes of a power norm that lower the
# worst point, keeping the set with the least worst error. The intrinsic
# part is linear in C'ox, so each point's capacitances at C'ox = 1 are
# taken once and the fit runs on those. A set given as from is the start
# instead, as the AC-only set is for the fit with the swings.
proc ::lacet::capacitance::fit {device values rows {swing {}} {from {}}} {
    variable iterations
    variable powers
    variable pass_iterations
    variable grading
    set unit [geometry $device {1.0 0.0 0.0 1.0 0.5}]
    set intrinsic [lmap row $rows {model $values $unit $row}]

    # start C'ox from the greatest gate capacitance and the overlap from
    # the least gate-drain value, unless a set is given
    if {[llength $from]} {
        lassign $from cox overlap junction built mj
        set start [list [expr {log($cox)}] [expr {log($overlap)}] [expr {log($junction)}] [expr {log($built)}] $mj]
    } else {
        set overlap [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 4}]]
        set strong 0
        foreach row $rows index [::lacet::iota [llength $rows]] {
            if {[lindex $row 3] > [lindex $rows $strong 3]} {
                set strong $index
            }
        }
        set cox [expr {min(max(([lindex $rows $strong 3] - 2.0 * $overlap) / [lindex $intrinsic $strong 0], 1e-4), 0.1)}]
        set junction [expr {[tcl::mathfunc::min {*}[lmap row $rows {lindex $row 6}]] / 2.0}]
        set start [list [expr {log($cox)}] [expr {log($overlap)}] [expr {log($junction)}] [expr {log(0.8)}] 0.4]
    }

    # bounds: C'ox 0.1 to 100 fF/um^2, overlap and junction 1e-21 to 1e-12 F, built-in 0.1 to 5 V
    set bounds [list [list [expr {log(1e-4)}] [expr {log(0.1)}]] \
        [list [expr {log(1e-21)}] [expr {log(1e-12)}]] [list [expr {log(1e-21)}] [expr {log(1e-12)}]] \
        [list [expr {log(0.1)}] [expr {log(5.0)}]] $grading]
    set command [list ::lacet::capacitance::combined $rows $intrinsic $swing]
    set result [::lacet::lm::minimize $command $start -iterations $iterations -bounds $bounds]
    set best [dict get $result parameters]
    set bestWorst [worst_residual [{*}$command $best]]
    set passes {}
    foreach power $powers {
        set raised [list ::lacet::capacitance::raised $rows $intrinsic $swing $bestWorst $power]
        set pass [::lacet::lm::minimize $raised $best -iterations $pass_iterations -bounds $bounds]
        set worst [worst_residual [{*}$command [dict get $pass parameters]]]
        lappend passes [dict create power $power iterations [dict get $pass iterations] \
            reason [dict get $pass reason] worst_pct [expr {100.0 * $worst}]]
        if {$worst < $bestWorst} {
            set best [dict get $pass parameters]
            set bestWorst $worst
        }
    }

    # name the parameters that ended on a bound
    set ends {}
    foreach name [::lacet::acm::capacitance_names] value $best bound $bounds {
        lassign $bound low high
        if {abs($value - $low) <= 1e-6 * max(1.0, abs($low)) || abs($value - $high) <= 1e-6 * max(1.0, abs($high))} {
            lappend ends $name
        }
    }
    lassign $best logCox logOverlap logJunction logBuilt mj
    set capacitances [list [expr {exp($logCox)}] [expr {exp($logOverlap)}] [expr {exp($logJunction)}] \
        [expr {exp($logBuilt)}] $mj]
    return [dict create capacitances $capacitances iterations [dict get $result iterations] \
        reason [dict get $result reason] passes $passes bounds $ends]
}

# Largest magnitude of a list of residuals
proc ::lacet::capacitance::worst_residual {residuals} {
    return [tcl::mathfunc::max {*}[lmap value $residuals {expr {abs($value)}}]]
}

# Relative residuals of the linear decomposition at a parameter vector
proc ::lacet::capacitance::residuals {rows intrinsic parameters} {
    lassign $parameters logCox logOverlap logJunction logBuilt mj
    set cox [expr {exp($logCox)}]
    set overlap [expr {exp($logOverlap)}]
    set cj [expr {exp($logJunction)}]
    set pb [expr {exp($logBuilt)}]
    set result {}
    foreach row $rows unit $intrinsic {
        lassign $row vg vd vs
        set extra [list [expr {2.0 * $overlap}] $overlap $overlap \
            [junction $cj $pb $mj $vd] [junction $cj $pb $mj $vs]]
        foreach measured [lrange $row 3 end] part $unit added $extra {
            lappend result [expr {($cox * $part + $added - $measured) / $measured}]
        }
    }
    return $result
}

# Terms of the charge swings for the fit, one dict a path of ::lacet::swing:
# the kit swing, the intrinsic swing at C'ox = 1, the overlap swing at one
# farad a side, and the drain biases at the two ends when the path drives
# the drain, whose junction then moves too
proc ::lacet::capacitance::swing_terms {device values kit} {
    set intrinsic [::lacet::swing::model $device $values [geometry $device {1.0 0.0 0.0 1.0 0.5}]]
    set overlap [::lacet::swing::model $device $values [geometry $device {0.0 1.0 0.0 1.0 0.5}]]
    set terms [dict create]
    foreach kind [::lacet::swing::kinds] {
        set drains {}
        if {[::lacet::swing::terminal $kind] == 1} {
            set drains [lmap bias [::lacet::swing::ends $device $kind] {lindex $bias 1}]
        }
        dict set terms $kind [dict create kit [dict get $kit $kind] intrinsic [dict get $intrinsic $kind] \
            overlap [dict get $overlap $kind] drains $drains]
    }
    return $terms
}

# Modelled swing of each path in coulombs at a parameter vector, from the
# terms of swing_terms
proc ::lacet::capacitance::swings {terms parameters} {
    lassign $parameters logCox logOverlap logJunction logBuilt mj
    set cox [expr {exp($logCox)}]
    set overlap [expr {exp($logOverlap)}]
    set cj [expr {exp($logJunction)}]
    set pb [expr {exp($logBuilt)}]
    set result [dict create]
    dict for {kind term} $terms {
        set charge [expr {$cox * [dict get $term intrinsic] + $overlap * [dict get $term overlap]}]
        if {[llength [dict get $term drains]]} {
            lassign [dict get $term drains] low high
            set charge [expr {$charge + [::lacet::acm::junction $cj $pb $mj $high] - [::lacet::acm::junction $cj $pb $mj $low]}]
        }
        dict set result $kind $charge
    }
    return $result
}

# Relative residuals of the AC points, then the weighted relative errors
# of the swings when swing holds {weight W terms T}
proc ::lacet::capacitance::combined {rows intrinsic swing parameters} {
    set result [residuals $rows $intrinsic $parameters]
    if {[llength $swing]} {
        set weight [dict get $swing weight]
        dict for {kind charge} [swings [dict get $swing terms] $parameters] {
            set kit [dict get $swing terms $kind kit]
            lappend result [expr {$weight * ($charge - $kit) / $kit}]
        }
    }
    return $result
}

# Residuals raised to a power norm at a level, so that the squares sum to
# the sum of (|r| / level)^power
proc ::lacet::capacitance::raised {rows intrinsic swing level power parameters} {
    return [lmap value [combined $rows $intrinsic $swing $parameters] {
        expr {($value < 0 ? -1.0 : 1.0) * pow(abs($value) / $level, $power / 2.0)}
    }]
}

# Fit one device's capacitances twice, on the AC points alone and with the
# charge swings beside them, and write both with their figures
proc ::lacet::capacitance::device {name} {
    variable fits
    variable swing_weight
    set started [clock milliseconds]
    ::lacet::devices::select [list $name]

    # hash the three inputs before they are read, as the fit does its sweep file
    set swingPath [::lacet::swing::path $name]
    if {![file exists $swingPath]} {
        ::lacet::fail $swingPath file "missing, which the fit with the swings reads; run make swings"
    }
    set inputs [lmap input [list [path $name] $swingPath [::lacet::fit::path $name]] {::lacet::sha256_file $input}]
    set measured [read [path $name]]
    set device [dict get $measured device]
    if {[dict get $device name] ne $name} {
        ::lacet::fail [path $name] device "names [dict get $device name], not $name"
    }
    set swing [::lacet::swing::read $swingPath]
    if {[dict get $swing device name] ne $name} {
        ::lacet::fail $swingPath device "names [dict get $swing device name], not $name"
    }
    set values [dict get [::lacet::fit::read [::lacet::fit::path $name]] values]
    set rows [dict get $measured rows]
    set kit [::lacet::swing::kit [dict get $swing rows]]

    # fit on the AC points, then again from that set with the swings
    set results [dict create ac_only [fit $device $values $rows]]
    set terms [swing_terms $device $values $kit]
    dict set results with_swings [fit $device $values $rows [dict create weight $swing_weight terms $terms] \
        [dict get $results ac_only capacitances]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set lines [list [format "# generated by lacet capacitance %s from its capacitance file, sha256 %s,\
its swing file, sha256 %s, and its parameter file, sha256 %s" $name {*}$inputs]]
    lappend lines "device $name" "seconds $seconds"
    set summary {}
    foreach fitName $fits {
        set result [dict get $results $fitName]
        set capacitances [dict get $result capacitances]
        set geometry [geometry $device $capacitances]
        set figures [worst $rows [errors $values $geometry $rows]]
        set swingErrors [::lacet::swing::errors $kit [::lacet::swing::model $device $values $geometry]]
        foreach parameter [::lacet::acm::capacitance_names] value $capacitances {
            lappend lines [format "%s parameter %s %.17g" $fitName $parameter $value]
        }
        lappend lines [format "%s fit iterations %d reason %s points %d" $fitName [dict get $result iterations] \
            [dict get $result reason] [llength $rows]]
        foreach pass [dict get $result passes] {
            lappend lines [format "%s pass power %d iterations %d reason %s worst_pct %.6g" $fitName \
                [dict get $pass power] [dict get $pass iterations] [dict get $pass reason] [dict get $pass worst_pct]]
        }
        set ends [dict get $result bounds]
        lappend lines "$fitName bounds [expr {[llength $ends] ? [join $ends { }] : {none}}]"
        dict for {kind figure} $figures {
            lassign [dict get $figure at] vg vd vs
            lappend lines [format "%s worst %s pct %.6g vg %.6g vd %.6g vs %.6g" $fitName $kind \
                [dict get $figure worst_pct] $vg $vd $vs]
        }
        dict for {kind error} $swingErrors {
            lappend lines [format "%s swing %s pct %.6g" $fitName $kind $error]
        }
        lappend summary "$fitName worst [join [lmap {kind figure} $figures {format "%s %.1f %%" $kind [dict get $figure worst_pct]}] {, }],\
swings [join [lmap {kind error} $swingErrors {format "%s %+.1f %%" $kind $error}] {, }]"
    }
    ::lacet::write_atomic [fit_path $name] "[join $lines \n]\n"
    ::lacet::progress "$name: capacitances fitted in [format %.1f $seconds] s; [join $summary {; }]"
    return [fit_path $name]
}

# Read a capacitance fit file strictly, and the hashes of its three inputs
# against those recorded. Both fits are under fits, and the one kept stands
# at the top (capacitances, parameters, fit, passes, bounds, worst, swing).
proc ::lacet::capacitance::read_fit {path} {
    variable fits
    variable kept
    set result [dict create fits [dict create]]
    foreach fitName $fits {
        dict set result fits $fitName [dict create parameters [dict create] worst [dict create] \
            swing [dict create] passes {}]
    }
    set number 0
    foreach line [split [string trimright [::lacet::read_text $path] \n] \n] {
        incr number
        if {$number == 1} {
            if {![regexp {^# generated by lacet capacitance ([A-Za-z0-9_]+) from its capacitance file,\
sha256 ([0-9a-f]{64}), its swing file, sha256 ([0-9a-f]{64}), and its parameter file,\
sha256 ([0-9a-f]{64})$} $line -> source measured swung fitted]} {
                ::lacet::fail $path "line 1" "unparsable first line, which records the hashes of its inputs: $line"
            }
            continue
        }
        if {[string index $line 0] eq "#"} {
            continue
        }
        set words [split $line " "]
        switch -- [lindex $words 0] {
            device {
                if {[llength $words] != 2} {
                    ::lacet::fail $path "line $number" "unparsable line: $line"
                }
                dict set result device [lindex $words 1]
            }
            seconds {
                dict set result seconds [::lacet::number $path "line $number" [lindex $words 1]]
            }
            default {
                set fitName [lindex $words 0]
                if {$fitName ni $fits} {
                    ::lacet::fail $path "line $number" "unparsable line: $line"
                }
                dict set result fits $fitName [fit_line $path $number $line [lrange $words 1 end] \
                    [dict get $result fits $fitName]]
            }
        }
    }
    foreach key {device seconds} {
        if {![dict exists $result $key]} {
            ::lacet::fail $path $key "missing"
        }
    }
    dict for {fitName entry} [dict get $result fits] {
        foreach key {fit bounds} {
            if {![dict exists $entry $key]} {
                ::lacet::fail $path "$fitName $key" "missing"
            }
        }
        foreach kind [kinds] {
            if {![dict exists $entry worst $kind]} {
                ::lacet::fail $path "$fitName worst $kind" "missing"
            }
        }
        foreach kind [::lacet::swing::kinds] {
            if {![dict exists $entry swing $kind]} {
                ::lacet::fail $path "$fitName swing $kind" "missing"
            }
        }
        foreach parameter [::lacet::acm::capacitance_names] {
            if {![dict exists $entry parameters $parameter]} {
                ::lacet::fail $path "$fitName $parameter" "missing from the capacitance set"
            }
        }
        dict set result fits $fitName capacitances [::lacet::acm::pack_capacitance [dict get $entry parameters] $path]
    }
    if {[dict get $result device] ne $source} {
        ::lacet::fail $path device "names [dict get $result device], its first line $source"
    }
    ::lacet::fit::check_input $path [path $source] $measured "make capacitances"
    ::lacet::fit::check_input $path [::lacet::swing::path $source] $swung "make capacitances"
    ::lacet::fit::check_input $path [::lacet::fit::path $source] $fitted "make capacitances"
    dict set result kept $kept
    return [dict merge $result [dict get $result fits $kept]]
}

# Add one line of a fit, its words after the fit's name, to that fit's entry
proc ::lacet::capacitance::fit_line {path number line words entry} {
    switch -- [lindex $words 0] {
        parameter {
            lassign $words - parameter value
            if {[llength $words] != 3 || $parameter ni [::lacet::acm::capacitance_names]} {
                ::lacet::fail $path "line $number" "unparsable parameter line: $line"
            }
            dict set entry parameters $parameter [::lacet::number $path "line $number $parameter" $value]
        }
        fit {
            dict set entry fit [::lacet::fit::fields $path $number $line {iterations reason points} \
                [lrange $words 1 end] {iterations points}]
        }
        pass {
            dict lappend entry passes [::lacet::fit::fields $path $number $line \
                {power iterations reason worst_pct} [lrange $words 1 end] {power iterations worst_pct}]
        }
        bounds {
            set names [lrange $words 1 end]
            if {$names ne "none"} {
                foreach name $names {
                    if {$name ni [::lacet::acm::capacitance_names]} {
                        ::lacet::fail $path "line $number" "unknown parameter '$name' on a bound"
                    }
                }
            } else {
                set names {}
            }
            dict set entry bounds $names
        }
        worst {
            set kind [lindex $words 1]
            if {$kind ni [kinds]} {
                ::lacet::fail $path "line $number" "unknown capacitance '$kind'"
            }
            dict set entry worst $kind [::lacet::fit::fields $path $number $line {pct vg vd vs} \
                [lrange $words 2 end] {pct vg vd vs}]
        }
        swing {
            set kind [lindex $words 1]
            if {$kind ni [::lacet::swing::kinds]} {
                ::lacet::fail $path "line $number" "unknown swing '$kind'"
            }
            dict set entry swing $kind [::lacet::fit::fields $path $number $line {pct} [lrange $words 2 end] {pct}]
        }
        default {
            ::lacet::fail $path "line $number" "unparsable line: $line"
        }
    }
    return $entry
}

# Fit kept for the ACM device, from the figures of every DEVICE: a dict of
# DEVICE name to its fits as read_fit gives them. The fit with the swings
# is kept when its worst charge-swing error over the device set is below
# the AC-only fit's, so a tie keeps the AC-only fit. Returns {kept F
# reason R worst {F {pct P device D swing S} ...}}.
proc ::lacet::capacitance::choose {figures} {
    variable fits
    if {![dict size $figures]} {
        ::lacet::fail capacitances choice "no DEVICE to judge"
    }
    set worst [dict create]
    foreach fitName $fits {
        set largest -1.0
        dict for {name entry} $figures {
            foreach kind [::lacet::swing::kinds] {
                set error [expr {abs([dict get $entry $fitName swing $kind pct])}]
                if {$error > $largest} {
                    set largest $error
                    dict set worst $fitName [dict create pct $error device $name swing $kind]
                }
            }
        }
    }
    set texts [dict create]
    foreach fitName $fits {
        dict set texts $fitName [format "%.2f %% (%s, %s)" [dict get $worst $fitName pct] \
            [dict get $worst $fitName device] [dict get $worst $fitName swing]]
    }
    if {[dict get $worst with_swings pct] < [dict get $worst ac_only pct]} {
        set kept with_swings
        set reason "its worst charge-swing error over the [dict size $figures] DEVICEs is\
[dict get $texts with_swings], below the AC-only fit's [dict get $texts ac_only]"
    } else {
        set kept ac_only
        set reason "the fit with the swings does not lower the worst charge-swing error over the\
[dict size $figures] DEVICEs: [dict get $texts with_swings] against [dict get $texts ac_only] AC only"
    }
    return [dict create kept $kept reason $reason worst $worst]
}

# Choice over the device set, which must name the fit that read_fit keeps
proc ::lacet::capacitance::check_kept {figures} {
    variable kept
    set choice [choose $figures]
    if {[dict get $choice kept] ne $kept} {
        ::lacet::fail capacitances kept "the figures keep [dict get $choice kept] ([dict get $choice reason]),\
but ::lacet::capacitance::kept names $kept; set it and run make capacitances"
    }
    return $choice
}
