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
        ve     {0.01 1000.0}
        eta    {0.0 5.0}
        sigmad {0.0 0.3}
        kd     {0.0 4.0}
    }
    # The series resistance is bounded per end by this width-scaled value in
    # ohm um; up to it the secant steps settle far below the residual bound
    # of the devices bench (at most 5.2e-12 of the current at 400 ohm on a
    # four-term nfet_01v8 set at W = 1 um, and 1.8e-8 at twice that, over 147
    # biases; design review, short-channel terms).
    variable rs_width 400.0
    # free values of the fit in these units, so that a forward step from zero moves the current
    variable scales {rs 1000.0}
    # Short-channel terms, each with its parameters, in the order the fit adds
    # them; each term starts at the fitted set without it
    variable terms {
        clm      {ve}
        dibl_vds {sigmad kd}
        depletion {eta}
        series   {rs}
    }
    # Terms each flavour keeps, by the rule of the design review's term table
    # (doc/reports/terms.md); a flavour not listed keeps the default, which
    # holds every term off until a study has judged it
    variable kept {
        default {}
        nfet_01v8 {clm series}
        nfet_01v8_lvt {dibl_vds depletion}
        pfet_01v8 {dibl_vds depletion series}
        pfet_01v8_hvt {clm}
    }
    variable iterations 200
    # The minimax stage raises the power of the residuals above threshold
    # each pass, up to the last power, and stops on a 0.1 % change of the
    # worst training residual over five passes or on its pass count.
    variable powers {4 8 16 32 64 128 256}
    variable passes 20
    variable pass_iterations 20
    variable settle 0.001
    variable settle_passes 5
    # least level of the raised residuals, so a near-exact fit cannot blow up its scale
    variable floor 1e-4
    # current evaluator of the fit, given a parameter list and bias triples
    variable evaluator lmsolve::currents
    # measured on nfet_01v8 at L = 4 um: tolerances of 1e-4, 1e-6 and 1e-12
    # end with the same held-out worst error to four digits
    variable tolerance 1e-6
    variable context
}

# Thermal voltage at a temperature in degrees Celsius
proc ::lacet::fit::thermal {temp} {
    # CODATA 2018 exact k and q
    return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
}

# Weight of a log residual below threshold, so it meets the relative one at the threshold
proc ::lacet::fit::weight {current threshold} {
    return [expr {max(0.1, min(1.0, abs($current) / $threshold))}]
}

# Bias triples of a point list, as the fast evaluator takes them
proc ::lacet::fit::biases {points} {
    return [lmap point $points {lrange $point 0 2}]
}

# Parameter list with the free values put in
proc ::lacet::fit::values_of {free} {
    variable context
    variable scales
    set values [dict get $context values]
    foreach index [dict get $context free] value $free {
        set name [lindex [::lacet::acm::names] $index]
        if {$name in $::lacet::acm::positive} {
            set value [expr {exp($value)}]
        } elseif {[dict exists $scales $name]} {
            set value [expr {$value * [dict get $scales $name]}]
        }
        lset values $index $value
    }
    return $values
}

# Bounds of a parameter for one device
proc ::lacet::fit::bound {name device} {
    variable bounds
    variable rs_width
    if {$name eq "rs"} {
        return [list 0.0 [expr {$rs_width / [dict get $device w]}]]
    }
    return [dict get $bounds $name]
}

# Residuals of the points in the context
proc ::lacet::fit::residuals {free} {
    variable context
    variable evaluator
    set models [{*}$evaluator [values_of $free] [dict get $context biases]]
    return [lmsolve::residuals $models [dict get $context points] [dict get $context level] \
        [dict get $context power]]
}

# Run one LM stage with some parameters free
proc ::lacet::fit::stage {device values names points {count ""} {level 1.0} {power 2}} {
    variable context
    variable scales
    variable iterations
    variable tolerance
    if {$count eq ""} {
        set count $iterations
    }
    set free {}
    set start {}
    set limits {}
    foreach name $names {
        set index [lsearch -exact [::lacet::acm::names] $name]
        lappend free $index
        set value [lindex $values $index]
        lassign [bound $name $device] low high
        if {$name in $::lacet::acm::positive} {
            lappend start [expr {log($value)}]
            lappend limits [list [expr {log($low)}] [expr {log($high)}]]
        } elseif {[dict exists $scales $name]} {
            set scale [dict get $scales $name]
            lappend start [expr {$value / $scale}]
            lappend limits [list [expr {$low / $scale}] [expr {$high / $scale}]]
        } else {
            lappend start $value
            lappend limits [list $low $high]
        }
    }
    if {[llength $points] < [llength $names]} {
        ::lacet::fail fit stage "[llength $points] points for [llength $names] parameters ($names)"
    }
    set context [dict create values $values free $free points $points biases [biases $points] \
        level $level power $power]
    set result [::lacet::lm::minimize ::lacet::fit::residuals $start \
        -iterations $count -tolerance $tolerance -bounds $limits]
    dict set result values [values_of [dict get $result parameters]]
    return $result
}

# Largest relative error above threshold
proc ::lacet::fit::worst_above {values points} {
    variable evaluator
    set worst 0.0
    foreach model [{*}$evaluator $values [biases $points]] point $points {
        lassign $point - - - measured above
        if {$above} {
            set worst [expr {max($worst, abs(($model - $measured) / $measured))}]
        }
    }
    return $worst
}

# Minimise the worst relative error above threshold by a power norm raised
# each pass, with the points below threshold in a weighted least-squares term
# beside it
proc ::lacet::fit::minimax {device values names points} {
    variable powers
    variable passes
    variable pass_iterations
    variable floor
    set above [lmap point $points {
        if {![lindex $point 4]} continue
        set point
    }]
    if {![llength $above]} {
        ::lacet::fail fit minimax "no training point above threshold"
    }

    set best $values
    set worst [worst_above $values $above]
    set bestWorst $worst
    set history [list $worst]
    set iterations 0
    set reason count
    for {set pass 1} {$pass <= $passes} {incr pass} {
        # Scale by the worst error so far, so the raised terms stay near one
        set power [lindex $powers [expr {min($pass, [llength $powers]) - 1}]]
        set result [stage $device $values $names $points $pass_iterations [expr {max($worst, $floor)}] $power]
        set values [dict get $result values]
        incr iterations [dict get $result iterations]
        set worst [worst_above $values $above]
        if {$worst < $bestWorst} {
            set best $values
            set bestWorst $worst
        }
        lappend history $worst
        if {[settled $history]} {
            set reason settled
            break
        }
    }
    return [dict create values $best worst $bestWorst passes [expr {min($pass, $passes)}] \
        iterations $iterations reason $reason]
}

# Whether the worst residual has changed by at most the settle fraction over the last passes
proc ::lacet::fit::settled {history} {
    variable settle
    variable settle_passes
    if {[llength $history] <= $settle_passes} {
        return 0
    }
    set earlier [lindex $history end-$settle_passes]
    return [expr {abs([lindex $history end] - $earlier) <= $settle * $earlier}]
}

# Distance of two doubles in units in the last place
proc ::lacet::fit::ulps {name first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            ::lacet::fail $name agreement "not a number: '$value'"
        }
    }
    set ordered {}
    foreach value [list $first $second] {
        binary scan [binary format d $value] w bits
        lappend ordered [expr {$bits < 0 ? -9223372036854775808 - $bits : $bits}]
    }
    return [expr {abs([lindex $ordered 0] - [lindex $ordered 1])}]
}

# Check that the fast currents equal the Tcl ones to the bit, and count them
proc ::lacet::fit::compare {name fast slow points} {
    if {[llength $fast] != [llength $points] || [llength $slow] != [llength $points]} {
        ::lacet::fail $name agreement \
            "[llength $fast] fast and [llength $slow] Tcl currents for [llength $points] points"
    }
    set worst 0
    set worstAt {}
    foreach first $fast second $slow point $points {
        set distance [ulps $name $first $second]
        if {$distance > $worst} {
            set worst $distance
            set worstAt [lrange $point 0 2]
        }
    }
    if {$worst > 0} {
        ::lacet::fail $name agreement "the fast evaluator differs from the Tcl one by $worst ulp at\
V_G = [lindex $worstAt 0] V, V_D = [lindex $worstAt 1] V, V_S = [lindex $worstAt 2] V"
    }
    return [llength $points]
}

# Compare the fast evaluator with the Tcl one at one parameter set
proc ::lacet::fit::agreement {name values points} {
    variable evaluator
    set fast [{*}$evaluator $values [biases $points]]
    set slow [lmap point $points {
        lassign $point vg vd vs
        ::lacet::acm::current $values $vg $vd $vs
    }]
    return [compare $name $fast $slow $points]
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
        sigma 0.02 zeta 0.1 lambda 0.05 theta 0.1 ideality 1.1 {*}$::lacet::acm::off phit $phit]]
}

# Fit points of the given kinds, the held-out ones left out: {vg vd vs id above weight}
proc ::lacet::fit::training {classified kinds threshold {low 0} {high Inf}} {
    set points {}
    foreach point $classified {
        if {[dict get $point held] || ![dict get $point kept] || [dict get $point kind] ni $kinds} {
            continue
        }
        set id [dict get $point id]
        if {abs($id) < $low || abs($id) > $high} {
            continue
        }
        set above [dict get $point above]
        lappend points [list [dict get $point vg] [dict get $point vd] [dict get $point vs] $id $above \
            [expr {$above ? 1.0 : [weight $id $threshold]}]]
    }
    return $points
}

# Held-out points of every kind, for the figures: {vg vd vs id above kind}
proc ::lacet::fit::held {classified} {
    set points {}
    foreach point $classified {
        if {[dict get $point held] && [dict get $point kept]} {
            lappend points [list [dict get $point vg] [dict get $point vd] [dict get $point vs] \
                [dict get $point id] [dict get $point above] [dict get $point kind]]
        }
    }
    return $points
}

# V_S steps of the split: the first, middle and last to fit, the other two to judge
proc ::lacet::fit::split_steps {device classified} {
    set scale [expr {[dict get $device vdd] / $::lacet::sweep::nominal}]
    set steps [lmap vs $::lacet::sweep::sources {expr {$vs * $scale}}]

    # Check that every transfer curve of the plan is in the sweep
    foreach kind {transfer_linear transfer_saturation} {
        foreach vs $steps {
            set found 0
            foreach point $classified {
                if {[dict get $point kind] eq $kind && [on_steps $point [list $vs]]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                ::lacet::fail [::lacet::sweep::path [dict get $device name]] "V_S steps" \
                    "no $kind curve at V_S = [format %g $vs] V"
            }
        }
    }
    return [dict create fitted [lmap index {0 2 4} {lindex $steps $index}] \
        judged [lmap index {1 3} {lindex $steps $index}]]
}

# Whether a point lies on a transfer curve at one of the V_S steps
proc ::lacet::fit::on_steps {point steps} {
    if {[dict get $point kind] ni {transfer_linear transfer_saturation}} {
        return 0
    }
    foreach vs $steps {
        if {abs([dict get $point step] - $vs) < 1e-9} {
            return 1
        }
    }
    return 0
}

# Points of a sweep with the transfer curves at some V_S steps left out
proc ::lacet::fit::without_steps {classified steps} {
    return [lmap point $classified {
        if {[on_steps $point $steps]} continue
        set point
    }]
}

# Every point above threshold of the transfer curves at some V_S steps, held out or not
proc ::lacet::fit::judged_steps {classified steps} {
    set points {}
    foreach point $classified {
        if {[on_steps $point $steps] && [dict get $point above]} {
            lappend points [list [dict get $point vg] [dict get $point vd] [dict get $point vs] \
                [dict get $point id] 1 [dict get $point kind]]
        }
    }
    return $points
}

# Fit one device in stages, then jointly, then to the worst point, and then
# add each short-channel term of the list (the flavour's kept ones by default)
proc ::lacet::fit::run {device classified {terms kept}} {
    if {$terms eq "kept"} {
        set terms [kept_terms [dict get $device flavour]]
    }
    set state [base $device $classified]
    foreach term $terms {
        set state [extend $state $term]
    }
    return [dict create device $device values [dict get $state values] stages [dict get $state stages] \
        parameters [llength [dict get $state free]] compared [dict get $state compared]]
}

# Fit state of a device without the short-channel terms: its values, stages,
# free parameters, the joint stage's points, the biases that the two
# evaluators are compared on, and the count compared so far
proc ::lacet::fit::base {device classified} {
    ::lacet::lm::require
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

    # Compare the two evaluators on every kept point at the start and after each stage
    set kept {}
    foreach point $classified {
        if {[dict get $point kept]} {
            lappend kept [list [dict get $point vg] [dict get $point vd] [dict get $point vs]]
        }
    }
    set compared [agreement $name $values $kept]

    set linear {transfer_linear}
    set saturation {transfer_saturation}
    set output {output_forward output_reverse}
    set all [free_parameters]
    set joint [training $classified [concat $linear $saturation $output] $threshold]
    set plan [list \
        threshold [list {vt0 gamma phi is ideality} [training $classified $linear $threshold 0 [expr {$threshold * 10}]]] \
        mobility [list {is theta} [training $classified $linear $threshold $threshold]] \
        dibl [list {sigma vt0} [training $classified $saturation $threshold]] \
        output [list {zeta lambda} [training $classified $output $threshold]] \
        joint [list $all $joint]]
    foreach {stage setting} $plan {
        lassign $setting free points
        ::lacet::progress "$name: stage $stage, [llength $free] parameters on [llength $points] points"
        set result [stage $device $values $free $points]
        set values [dict get $result values]
        incr compared [agreement $name $values $kept]
        lappend stages [dict create name $stage values $values cost [dict get $result cost] \
            iterations [dict get $result iterations] reason [dict get $result reason] points [llength $points]]
    }

    # Minimise the worst point on the joint stage's points
    set values [worst_stage $device $values $all $joint minimax stages]
    incr compared [agreement $name $values $kept]
    return [dict create device $device values $values stages $stages free $all joint $joint kept $kept \
        compared $compared]
}

# Add one short-channel term to a fit state: a joint and a minimax stage from
# the fitted set without it, with every parameter added so far free
proc ::lacet::fit::extend {state term} {
    set device [dict get $state device]
    set name [dict get $device name]
    set all [dict get $state free]
    lappend all {*}[term_parameters $term]
    set joint [dict get $state joint]
    set stages [dict get $state stages]
    ::lacet::progress "$name: stage joint_$term, [llength $all] parameters on [llength $joint] points"
    set result [stage $device [dict get $state values] $all $joint]
    set values [dict get $result values]
    lappend stages [dict create name joint_$term values $values cost [dict get $result cost] \
        iterations [dict get $result iterations] reason [dict get $result reason] points [llength $joint]]
    set values [worst_stage $device $values $all $joint minimax_$term stages]
    set compared [expr {[dict get $state compared] + [agreement $name $values [dict get $state kept]]}]
    return [dict replace $state values $values stages $stages free $all compared $compared]
}

# Run a minimax stage, add it to the stage list in the caller, and return its values
proc ::lacet::fit::worst_stage {device values free points stageName stagesVariable} {
    upvar 1 $stagesVariable stages
    ::lacet::progress "[dict get $device name]: stage $stageName, [llength $free] parameters on [llength $points] points"
    set result [minimax $device $values $free $points]
    lappend stages [dict create name $stageName values [dict get $result values] cost [dict get $result worst] \
        iterations [dict get $result iterations] reason [dict get $result reason] points [llength $points] \
        passes [dict get $result passes]]
    return [dict get $result values]
}

# Parameters of one short-channel term
proc ::lacet::fit::term_parameters {term} {
    variable terms
    if {![dict exists $terms $term]} {
        ::lacet::fail fit $term "not a model term, expected one of [join [dict keys $terms] {, }]"
    }
    return [dict get $terms $term]
}

# Terms that a flavour keeps, in the fit's order
proc ::lacet::fit::kept_terms {flavour} {
    variable kept
    variable terms
    set list [dict get $kept [expr {[dict exists $kept $flavour] ? $flavour : "default"}]]
    foreach term $list {
        term_parameters $term
    }
    return [lmap term [dict keys $terms] {
        if {$term ni $list} continue
        set term
    }]
}

# Parameters of the joint and minimax stages before the short-channel terms:
# every one but theirs and the thermal voltage
proc ::lacet::fit::free_parameters {} {
    return [lmap name [lrange [::lacet::acm::names] 0 end-1] {
        if {[dict exists $::lacet::acm::off $name]} continue
        set name
    }]
}

proc ::lacet::fit::path {name} {
    return [::lacet::build_dir fits $name.params]
}

proc ::lacet::fit::split_path {name} {
    return [::lacet::build_dir fits $name.split]
}

# Read a DEVICE's sweep file and classify its points
proc ::lacet::fit::load {name} {
    # Take only a DEVICE of the set, so a path never reaches the file names
    ::lacet::devices::select [list $name]
    set sweepPath [::lacet::sweep::path $name]
    set sweep [::lacet::sweep::read $sweepPath]
    set device [dict get $sweep device]
    if {[dict get $device name] ne $name} {
        ::lacet::fail $sweepPath device "names [dict get $device name], not $name"
    }
    return [dict create path $sweepPath device $device \
        classified [::lacet::sweep::classify $device [dict get $sweep points]]]
}

# Fit one device from its sweep file and write its parameter file
proc ::lacet::fit::device {name} {
    set started [clock milliseconds]
    # hash the sweep file before it is read, so one rewritten during the fit
    # fails when the parameter file is read
    ::lacet::devices::select [list $name]
    set hash [::lacet::sha256_file [::lacet::sweep::path $name]]
    set sweep [load $name]
    set device [dict get $sweep device]
    set classified [dict get $sweep classified]
    split_steps $device $classified
    set result [run $device $classified]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set lines [list "# generated by lacet fit $name from its sweep file, sha256 $hash"]
    lappend lines "device $name"
    lappend lines "seconds $seconds"
    foreach parameter [::lacet::acm::names] value [dict get $result values] {
        lappend lines [format "parameter %s %.17g" $parameter $value]
    }
    foreach stage [lrange [dict get $result stages] 1 end] {
        set line [format "stage %s cost %.10g iterations %d reason %s points %d" [dict get $stage name] \
            [dict get $stage cost] [dict get $stage iterations] [dict get $stage reason] [dict get $stage points]]
        if {[dict exists $stage passes]} {
            append line " passes [dict get $stage passes]"
        }
        lappend lines $line
    }
    lappend lines "agreement currents [dict get $result compared] worst_ulp 0"
    ::lacet::write_atomic [path $name] "[join $lines \n]\n"
    set last [lindex [dict get $result stages] end]
    ::lacet::progress "$name: fitted in [format %.1f $seconds] s, minimax ended on [dict get $last reason]\
after [dict get $last passes] passes"
    return [path $name]
}

# Fit a device again without the transfer curves at two V_S steps, judge it
# on them and write its split file
proc ::lacet::fit::split_device {name} {
    set started [clock milliseconds]
    ::lacet::devices::select [list $name]
    set hash [::lacet::sha256_file [::lacet::sweep::path $name]]
    set sweep [load $name]
    set device [dict get $sweep device]
    set classified [dict get $sweep classified]
    set judged [dict get [split_steps $device $classified] judged]
    ::lacet::progress "$name: V_S split, judged on the transfer curves at V_S = [join $judged { and }] V"
    set split [run $device [without_steps $classified $judged]]
    set figure [::lacet::figures::held_out [dict get $split values] [judged_steps $classified $judged]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set lines [list "# generated by lacet split $name from its sweep file, sha256 $hash"]
    lappend lines "device $name"
    lappend lines "seconds $seconds"
    lassign [dict get $figure worst_at] vg vd vs kind
    set last [lindex [dict get $split stages] end]
    lappend lines [format "split worst_pct %.6g median_pct %.6g kind %s vg %.6g vd %.6g vs %.6g points %d reason %s passes %d" \
        [dict get $figure worst_pct] [dict get $figure median_pct] $kind $vg $vd $vs [dict get $figure above] \
        [dict get $last reason] [dict get $last passes]]
    lappend lines "agreement currents [dict get $split compared] worst_ulp 0"
    ::lacet::write_atomic [split_path $name] "[join $lines \n]\n"
    ::lacet::progress "$name: V_S split fitted in [format %.1f $seconds] s, worst [format %.2f [dict get $figure worst_pct]] %"
    return [split_path $name]
}

# Read a V_S-split file strictly
proc ::lacet::fit::read_split {path} {
    return [read $path {device seconds split agreement}]
}

# Key and value pairs of a line, in a fixed key order, some of them numbers
proc ::lacet::fit::fields {path number line keys words numeric} {
    if {[llength $words] != 2 * [llength $keys] || [lmap {key -} $words {set key}] ne $keys} {
        ::lacet::fail $path "line $number" "unparsable line: $line"
    }
    foreach {key value} $words {
        if {$key in $numeric} {
            ::lacet::number $path "line $number $key" $value
        }
    }
    return $words
}

# Fail unless an input of a file still hashes to the value the file recorded
proc ::lacet::fit::check_input {path input recorded remedy} {
    if {![file exists $input]} {
        ::lacet::fail $path $input "the file it was made from is missing, run $remedy"
    }
    set current [::lacet::sha256_file $input]
    if {$current ne $recorded} {
        ::lacet::fail $path $input "not the file it was made from (sha256 [string range $recorded 0 11]\
recorded, [string range $current 0 11] now), run $remedy"
    }
}

# Read a parameter file strictly, and its sweep file's hash against the one recorded
proc ::lacet::fit::read {path {required {device seconds agreement}}} {
    set stageKeys {cost iterations reason points}
    set minimaxKeys {cost iterations reason points passes}
    set splitKeys {worst_pct median_pct kind vg vd vs points reason passes}
    set agreementKeys {currents worst_ulp}
    set command [expr {"split" in $required ? "split" : "fit"}]
    set result [dict create parameters [dict create] stages {}]
    set number 0
    foreach line [split [string trimright [::lacet::read_text $path] \n] \n] {
        incr number
        if {$number == 1} {
            if {![regexp {^# generated by lacet (fit|split) ([A-Za-z0-9_]+) from its sweep file, sha256 ([0-9a-f]{64})$} \
                    $line -> made source hash] || $made ne $command} {
                ::lacet::fail $path "line 1" "unparsable first line, which records the sweep file's hash: $line"
            }
            continue
        }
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
                set keys [expr {[string match minimax* [lindex $words 1]] ? $minimaxKeys : $stageKeys}]
                set fields [fields $path $number $line $keys [lrange $words 2 end] {cost iterations points passes}]
                dict lappend result stages [dict create name [lindex $words 1] {*}$fields]
            }
            split {
                dict set result split [fields $path $number $line $splitKeys [lrange $words 1 end] \
                    {worst_pct median_pct vg vd vs points passes}]
            }
            agreement {
                set agreement [fields $path $number $line $agreementKeys [lrange $words 1 end] \
                    {currents worst_ulp}]
                if {[dict get $agreement worst_ulp] != 0} {
                    ::lacet::fail $path "line $number" "the two evaluators differed: $line"
                }
                dict set result agreement $agreement
            }
            default {
                ::lacet::fail $path "line $number" "unparsable line: $line"
            }
        }
    }
    foreach key $required {
        if {![dict exists $result $key]} {
            ::lacet::fail $path $key "missing"
        }
    }
    if {[dict get $result device] ne $source} {
        ::lacet::fail $path device "names [dict get $result device], its first line $source"
    }
    check_input $path [::lacet::sweep::path $source] $hash [expr {$command eq "fit" ? "make devices" : "make splits"}]
    if {"split" ni $required && [dict exists $result split]} {
        ::lacet::fail $path split "a parameter file holds no split line"
    }
    if {"split" in $required} {
        if {[llength [dict get $result stages]] || [dict size [dict get $result parameters]]} {
            ::lacet::fail $path split "a split file holds no parameter or stage line"
        }
        return $result
    }
    if {[llength [dict get $result stages]] == 0} {
        ::lacet::fail $path stage "no stage lines"
    }
    dict set result values [::lacet::acm::pack [dict get $result parameters] $path]
    return $result
}
