# Device fit report

namespace eval ::lacet::report {}

# Device fit report, one row a device
proc ::lacet::report::devices {figures} {
    set parameterRows {}
    set figureRows {}
    set offsweepRows {}
    set splitRows {}
    set stageRows {}
    set capacitanceRows {}
    set errorRows {}
    set bothRows {}
    set choiceFigures [dict create]
    set cellDevices 0
    set cellPasses 0
    set swingRows {}
    foreach entry $figures {
        set device [dict get $entry device]
        set name [dict get $device name]
        set values [::lacet::acm::unpack [dict get $entry fit values]]
        set gamma [dict get $values gamma]
        set phi [dict get $values phi]
        set phit [dict get $values phit]
        set slope [::lacet::acm::slope $gamma $phi $phit 0.0]
        lappend parameterRows [list $name [format %.4f [dict get $values vt0]] [format %.3f $gamma] \
            [format %.3f $phi] [format %.3f $slope] [format %.4g [dict get $values is]] \
            [format %.4f [dict get $values sigma]] [format %.4g [dict get $values zeta]] \
            [format %.4g [dict get $values lambda]] [format %.3f [dict get $values theta]] \
            [format %.3f [dict get $values ideality]] [format %.4g [dict get $values ve]] \
            [format %.3f [dict get $values eta]] [format %.4f [dict get $values sigmad]] \
            [format %.3f [dict get $values kd]] [format %.1f [dict get $values rs]] [format %.6f $phit] \
            [expr {[llength [set bounded [on_bounds $device $values]]] ? [join $bounded ", "] : "none"}]]
        if {[llength [::lacet::devices::cells_using $name]]} {
            incr cellDevices
            if {![llength [dict get $entry misses]]} {
                incr cellPasses
            }
        }
        set held [dict get $entry held_out]
        set limit [::lacet::figures::limit_pct $device]
        set misses [dict get $entry misses]
        lassign [dict get $held worst_at] vg vd vs kind
        set splitFile [::lacet::fit::read_split [::lacet::fit::split_path $name]]
        set split [dict get $splitFile split]
        set off [dict get $entry offsweep]
        lappend figureRows [list $name [format %.2f [dict get $held worst_pct]] [format %.2f [dict get $held median_pct]] \
            [format %g $limit] [format %.2f [dict get $off worst_pct]] [format %.2f [dict get $off median_pct]] \
            [format %.2f [dict get $split worst_pct]] [format "%s, %g, %g, %g" $kind $vg $vd $vs] \
            [format %.3f [dict get $held worst_decades]] [format %.3f [dict get $held median_decades]] \
            [dict get $entry set_aside] [expr {[llength $misses] ? "misses" : "passes"}]]
        lappend offsweepRows [offsweep_row $name $off $limit]
        set swing [::lacet::swing::figures $name]
        set row [list $name]
        foreach kind [::lacet::swing::kinds] {
            lappend row [format "%.4g / %.4g (%+.1f)" [expr {1e15 * [dict get $swing kit $kind]}] \
                [expr {1e15 * [dict get $swing acm $kind]}] [dict get $swing error_pct $kind]]
        }
        foreach kind $::lacet::swing::legs {
            lassign [dict get $swing legs $kind at] legVg legVd legVs
            lappend row [format "%.2f (%g, %g, %g)" [dict get $swing legs $kind worst_pct] $legVg $legVd $legVs]
        }
        lappend swingRows $row
        lappend splitRows [list $name [format %.2f [dict get $split worst_pct]] [format %.2f [dict get $split median_pct]] \
            [format "%s, %g, %g, %g" [dict get $split kind] [dict get $split vg] [dict get $split vd] [dict get $split vs]] \
            [dict get $split points] "[dict get $split passes] ([dict get $split reason])"]
        set stages {}
        foreach stage [dict get $entry fit stages] {
            set text "[dict get $stage name] [dict get $stage iterations] ([dict get $stage reason])"
            if {[dict exists $stage passes]} {
                set text "[dict get $stage name] [dict get $stage passes] passes, [dict get $stage iterations] iterations ([dict get $stage reason])"
            }
            lappend stages $text
        }
        set capacitance [dict get $entry capacitance]
        lassign [dict get $capacitance capacitances] cox cov cj pb mj
        set limit [::lacet::capacitance::velocity $device [dict get $entry fit values] $cox]
        set bounds [dict get $capacitance bounds]
        set passes [lmap pass [dict get $capacitance passes] {
            format "%d: %.1f %% (%s)" [dict get $pass power] [dict get $pass worst_pct] [dict get $pass reason]
        }]
        lappend capacitanceRows [list $name [format %.3f [expr {$cox * 1e3}]] [format %.3f [expr {$cov * 1e15}]] \
            [format %.3f [expr {$cj * 1e15}]] [format %.3f $pb] [format %.3f $mj] [format %.3g $limit] \
            "[dict get $capacitance fit iterations] ([dict get $capacitance fit reason])" [join $passes ", "] \
            [expr {[llength $bounds] ? [join $bounds ", "] : "none"}]]
        set errors {}
        set missed 0
        dict for {kind worst} [dict get $capacitance worst] {
            lappend errors [format "%.1f (%g, %g, %g)" [dict get $worst pct] [dict get $worst vg] [dict get $worst vd] [dict get $worst vs]]
            if {[dict get $worst pct] > $::lacet::capacitance::target_pct} {
                set missed 1
            }
        }
        lappend errorRows [list $name {*}$errors [expr {$missed ? "misses" : "meets"}]]
        dict set choiceFigures $name [dict get $capacitance fits]
        foreach fitName $::lacet::capacitance::fits {
            set fit [dict get $capacitance fits $fitName]
            lappend bothRows [list $name [dict get {ac_only "AC only" with_swings "with swings"} $fitName] \
                {*}[lmap kind [::lacet::capacitance::kinds] {format %.1f [dict get $fit worst $kind pct]}] \
                {*}[lmap kind [::lacet::swing::kinds] {format %+.1f [dict get $fit swing $kind pct]}]]
        }
        lappend stageRows [list $name [llength [::lacet::fit::free_parameters]] [join $stages ", "] \
            [expr {[dict get $entry fit agreement currents] + [dict get $splitFile agreement currents]}] \
            [format %.1f [dict get $entry fit seconds]] [format %.1f [dict get $splitFile seconds]]]
    }
    set choice [::lacet::capacitance::check_kept $choiceFigures]
    return [join [list \
        "<!-- Generated by lacet report devices; do not edit. -->" \
        "# Device fits" "" \
        "Run: [run_line]." "" \
        "Every DEVICE of the device set was swept by its own deck and fitted to the ACM model by\
Levenberg-Marquardt in stages, then jointly, and last in a minimax stage that lowers the worst training\
error above threshold. The held-out figures are taken on held-out points only (every third point of each\
curve), which the fit never used. A point is above threshold when its kit drain current is at least\
100 nA times W/L. The limit of the held-out worst error is 10 % at the flavour's minimum length and 5 %\
at 4 um. A DEVICE that misses stands on signoff/pending with its error, and the cells that use it stay\
out of the ACM library." "" \
        "## Parameters" "" \
        "n is the slope factor at pinch-off for V_S = 0, and m the subthreshold ideality of equation 1. V_E is\
the voltage of the logarithmic length modulation, eta the weight of the depletion charge in the mobility,\
sigma_d and k_d the DIBL part that grows with V_DS and with the lower end's voltage, and R_S the series\
resistance at each end. The last column names the fitted parameters that ended on a bound of the fit\
(within 1e-6 of its width); a term that its flavour holds off keeps its parameters at their off values\
(V_E = [dict get $::lacet::acm::off ve] V, the others 0) and is not listed." "" \
        [table {DEVICE "V_T0 (V)" "gamma (V^0.5)" "phi (V)" n "I_S (A)" sigma zeta "lambda (1/V)" "theta (1/V)" m "V_E (V)" eta sigma_d "k_d (1/V)" "R_S (ohm)" "phi_t (V)" "on a bound"} $parameterRows] "" \
        "Of the $cellDevices DEVICEs that the cells use, $cellPasses pass every limit of the device figures." "" \
        "## Held-out figures" "" \
        "The worst point is given by its curve kind and its V_G, V_D and V_S in volts. The off-sweep worst and\
median and the V_S-split worst of the next sections stand beside it. Below threshold the error is that of log10 of the current. Points set aside are those below threshold whose drain and source\
currents differ by more than 1 %." "" \
        [table {DEVICE "worst above (%)" "median above (%)" "limit (%)" "off-sweep worst (%)" "off-sweep median (%)" "V_S split worst (%)" "worst at" "worst below (decades)" "median below (decades)" "points set aside" verdict} $figureRows] "" \
        "## Off-sweep points" "" \
        [offsweep_text] "" \
        [table {DEVICE "worst above (%)" "median above (%)" "worst at" "points above" "worst below (decades)" "median below (decades)" "points below" "points set aside" "target (%)" "against the target"} $offsweepRows] "" \
        "## Charge swings of a switching gate" "" \
        [swing_text] "" \
        [table {DEVICE "Q_G, V_G 0 to VDD at V_DS = 0: kit / ACM fC (%)" "Q_G, V_G 0 to VDD at V_D = VDD: kit / ACM fC (%)" "Q_D, V_D 0 to VDD off: kit / ACM fC (%)" "worst current error, V_GS 0 to VDD at V_DS = VDD (%) at (V_G, V_D, V_S)" "worst current error, V_DS VDD to 0 at V_GS = VDD (%) at (V_G, V_D, V_S)"} $swingRows] "" \
        "## V_S split" "" \
        "The same fit was run again without the transfer curves at V_S = 0.2 and 0.6 V (scaled by 5/1.8\
for the 5 V device) and judged on every point above threshold of those curves, held out or not. This\
shows how the model bends between the V_S steps, which the every-third-point hold-out cannot see. It is\
a report, not a gate, and its design target is the held-out limit." "" \
        [table {DEVICE "worst (%)" "median (%)" "worst at" "points judged" "minimax passes"} $splitRows] "" \
        "## Capacitances" "" \
        [capacitance_text] "" \
        [table {DEVICE "C'ox (fF/um^2)" "overlap per side (fF)" "junction at 0 V (fF)" "PB (V)" "MJ" "v_lim (m/s)" "least-squares iterations" "worst-point passes: power, worst (stop)" "on a bound"} $capacitanceRows] "" \
        "Worst relative error of each capacitance of the kept fit against the kit, in %, with its V_G, V_D and V_S in volts:" "" \
        [table [list DEVICE {*}[lmap kind [::lacet::capacitance::kinds] {::lacet::capacitance::label $kind}] "5 % target"] $errorRows] "" \
        "### AC-only fit and fit with the swings" "" \
        "Each DEVICE was fitted twice. The fit with the swings starts from the AC-only set and adds the three\
charge swings of the section Charge swings of a switching gate to the residuals, each as its relative error\
times [format %g $::lacet::capacitance::swing_weight]. Below, for each fit, the worst relative error of each\
capacitance over the AC points and the error of each swing against the kit, in %." "" \
        [table [list DEVICE fit {*}[lmap kind [::lacet::capacitance::kinds] {::lacet::capacitance::label $kind}] \
            "Q_G at V_DS = 0" "Q_G at V_D = VDD" "Q_D off"] $bothRows] "" \
        "The [fit_label [dict get $choice kept]] is kept for the ACM device, because [dict get $choice reason].\
The first table of this section gives the kept set, which the model cards and the swing figures use." "" \
        "## Fit stages" "" \
        [stage_text] "" \
        [table {DEVICE "free parameters" "stages" "currents compared" "fit time (s)" "V_S-split fit time (s)"} $stageRows] ""] \n]
}

# Fitted parameters of a device that sit on a bound of the fit, each with the bound
proc ::lacet::report::on_bounds {device values} {
    set names [::lacet::fit::free_parameters]
    foreach term [::lacet::fit::kept_terms [dict get $device flavour]] {
        lappend names {*}[::lacet::fit::term_parameters $term]
    }
    set result {}
    foreach name $names {
        lassign [::lacet::fit::bound $name $device] low high
        set value [dict get $values $name]
        set logarithmic [expr {$name in $::lacet::acm::positive}]
        set width [expr {$logarithmic ? log($high / $low) : $high - $low}]
        foreach bound [list $low $high] side {low high} {
            set distance [expr {$logarithmic ? abs(log($value / $bound)) : abs($value - $bound)}]
            if {$distance <= 1e-6 * $width} {
                lappend result "$name at its $side bound [format %g $bound]"
            }
        }
    }
    return $result
}

# How the charge swings were measured, from the settings in use
proc ::lacet::report::swing_text {} {
    set counts [lmap {kind count} $::lacet::swing::points {format "%d on the %s path" $count $kind}]
    return "The charge that a gate moves as it switches, for the kit device and for the fitted ACM device:\
the gate charge from V_G = 0 to VDD at V_D = V_S = 0 and at V_D = VDD, and the drain charge from V_D = 0 to\
VDD with V_G = V_S = 0 (device off), all in the n-channel convention. The kit's swing is its AC\
capacitance (one deck a DEVICE, decks/swing.sp, [join $counts {, }] points) integrated over the\
path by the trapezoid rule; a unit test checks it against a slow transient ramp of the same path in ngspice\
at one DEVICE. The ACM swing is the difference of the evaluator's terminal charges at the two ends, with\
the kept capacitance set of the section Capacitances, which is fitted to these swings as well as to the AC\
points when the fit with the swings is kept. Beside them stands the worst relative current error above\
threshold along the two legs of a switching gate's path at V_S = 0, from the sweep's own points (held out\
or not). These figures are reported, not gated."
}

# Name of a capacitance fit in the report's text
proc ::lacet::report::fit_label {fit} {
    return [dict get {ac_only "AC-only fit" with_swings "fit with the swings"} $fit]
}

# One row of the off-sweep table
proc ::lacet::report::offsweep_row {name off target} {
    lassign [dict get $off worst_at] vg vd vs point
    return [list $name [format %.2f [dict get $off worst_pct]] [format %.2f [dict get $off median_pct]] \
        [format "%s, %g, %g, %g" $point $vg $vd $vs] [dict get $off above] \
        [format %.3f [dict get $off worst_decades]] [format %.3f [dict get $off median_decades]] \
        [dict get $off below] [dict get $off set_aside] [format %g $target] \
        [expr {[dict get $off worst_pct] > $target ? "misses" : "meets"}]]
}

# How the off-sweep points were drawn and judged, from the settings in use
proc ::lacet::report::offsweep_text {} {
    return "Each DEVICE was also run at $::lacet::offsweep::count biases off the swept curves, by a deck of\
its own. V_G, V_D and V_S were each drawn uniform from 0 to VDD with the bulk at 0 V (every node negated\
for a p-channel device, as in the sweeps), from Knuth's MMIX linear congruential generator with seed\
$::lacet::offsweep::seed, so every DEVICE of one supply gets the same biases on every machine. The fit\
never reads these points. They are judged like the held-out points, with the same threshold and the\
same 1 % drain-source filter below it. They fill the space between the curves, which holds the biases\
that a switching gate's transistors pass (moderate inversion at an intermediate V_DS). The figure is a\
report, not a gate, and its design target is the held-out limit. The worst point is given by its index\
and its V_G, V_D and V_S in volts."
}

# How the capacitances were measured and fitted, from the settings in use
proc ::lacet::report::capacitance_text {} {
    set levels [lmap level $::lacet::capacitance::drains {format %g $level}]
    return "The kit device's small-signal capacitances were taken at [llength $::lacet::capacitance::gates]\
gate levels ([join $::lacet::capacitance::gates {, }] VDD), drain levels of [join $levels {, }] VDD and\
source levels of [join $::lacet::capacitance::sources {, }] VDD, from the imaginary terminal current over\
omega of ngspice AC runs at [format %g $::lacet::capacitance::frequency] Hz with one terminal driven at a time.\
The AC runs give the whole capacitance, where the BSIM4 operating-point values split it into intrinsic,\
overlap and junction parts and report only the constant part of the overlap. No point sits at V_DS = 0,\
where the kit's charge partition changes side and its capacitances jump. C'ox, the overlap per side and\
the gate-edge junction (its zero-bias capacitance, built-in voltage PB and grading MJ) were fitted on\
the relative errors with the current parameters held, first by least squares (at most\
$::lacet::capacitance::iterations iterations) and then by passes of a power norm\
([join $::lacet::capacitance::powers {, }], at most $::lacet::capacitance::pass_iterations iterations each)\
that lower the worst point, and the set with the least worst error was kept. This was done twice, on the AC\
points alone and with the charge swings beside them, and the fit kept for the ACM device is the one whose\
worst charge-swing error over the device set is lower. The first two tables give the kept fit. The bounds are 0.1 to 100\
fF/um^2 for C'ox, 1e-21 to 1e-12 F for the overlap and the junction, 0.1 to 5 V for PB and\
[join $::lacet::capacitance::grading { to }] for MJ. v_lim is 2 I_S / (W n C'ox\
phi_t zeta), from equation 4b and the I_S normalisation. The design target of the worst error is\
[format %g $::lacet::capacitance::target_pct] %, and a DEVICE that misses it is listed on signoff/pending."
}

# What the fit stages of the device fit report did, from the fit's own settings
proc ::lacet::report::stage_text {} {
    return "Each stage gives its Levenberg-Marquardt iterations and what ended it: the relative cost change fell\
below the tolerance, or the count of $::lacet::fit::iterations was reached. The minimax stage raises the\
relative errors above threshold to a power norm that grows each pass ([join $::lacet::fit::powers {, }]\
and then the last again), with at most $::lacet::fit::pass_iterations iterations a pass and the points below\
threshold in a weighted least-squares term beside it. It ends when its worst training error above\
threshold changes by at most [format %g [expr {100.0 * $::lacet::fit::settle}]] % over\
$::lacet::fit::settle_passes passes (settled) or after $::lacet::fit::passes passes (count). The fit runs on a\
C++ copy of the evaluator, and at the start and after every stage of both fits its currents at every kept\
sweep point are compared with the Tcl evaluator's. The count of currents compared is given, and every one\
of them was equal to the bit, or the fit would have failed. Each fit ran in a process of its own on one\
core."
}

# Signoff configuration of the device figures, one set of rows a device
proc ::lacet::report::devices_toml {figures} {
    set lines [list \
        "# Generated by lacet report devices from the device set and the last build; do not edit." \
        "# A DEVICE whose held-out worst error misses its limit has no held-out row and stands on" \
        "# signoff/pending with its measured error. The symmetry and treetop rows judge the evaluator" \
        "# at each fitted parameter set, so they stand for every DEVICE. The rows of the locked limits" \
        "# file (the worst of each figure over the device set, and the held-out rows it holds) are" \
        "# left out here, because an included file may not repeat a row." \
        {include = "signoff/lacet_devices.limits.toml"} "" \
        {[models]} \
        {no_liberty = "the device figures are spec rows printed by the devices bench; the cell views are judged in lacet_kit"} "" \
        {[[bench]]} {name = "devices"} {command = "tclsh bin/lacet bench devices"} \
        {no_corners = "the sweeps run at the device set's own temperatures (27 C, and 25 C for the cell group) and are read back here"} "" \
        {[[rebuilt]]} {committed = "views/datasheets/nfet_01v8.svg"} {built = "build/datasheets/nfet_01v8.svg"} "" \
        {[[rebuilt]]} {committed = "views/sky130_acm_tt.spice"} {built = "build/models/sky130_acm_tt.spice"} ""]
    set rows {
        oddness oddness max 1e-9
            "largest I(V_X) + I(-V_X) and I(0) over the largest current, Gummel circuit"
        continuity_min continuity_min min 3
            "second-derivative jump at h over the jump at h/4, least of q = 10 and 30 at the Gummel midpoint"
        continuity_max continuity_max max 5
            "second-derivative jump at h over the jump at h/4, greatest of q = 10 and 30 at the Gummel midpoint"
        treetop_rising treetop_rising min 5
            "treetop steps from V_S = 0 to 1 V (scaled with VDD) whose g_m/I_D peak rises"
        treetop_peak treetop_peak_mphit max 0.99999
            "highest g_m/I_D peak times m phi_t, below its weak-inversion limit 1/(m phi_t)"
        treetop_edges treetop_edges max 0
            "treetop peaks that sit on the edge of the V_G search from V_S to V_S + VDD"
        va_current va_current max 1e-6
            "largest relative difference of the OSDI device's current from the Tcl evaluator's, every sweep bias with at least 1 pA"
        va_charge va_charge max 1e-4
            "largest difference of the OSDI device's own C_gg, C_gd, C_gs, C_dd, C_dg, C_db, C_ss, C_sg and C_sb from the Tcl evaluator's dQ/dV over the largest of them at each bias, six bias points"
        series_residual series_residual max 1e-6
            "largest residual I - f(V_D - I R_S, V_S + I R_S) over I that the fixed count of secant steps leaves, every sweep bias"
    }
    set locked [locked_rows [file join [::lacet::root] signoff lacet_devices.limits.toml]]
    foreach entry $figures {
        set device [dict get $entry device]
        set name [dict get $device name]
        set limit [::lacet::figures::limit_pct $device]
        if {[dict get $entry held_out worst_pct] <= $limit && "${name}_held_out" ni $locked} {
            lappend lines {[[spec]]} "name = \"${name}_held_out\"" "figure = \"devices.${name}_held_out_pct\"" \
                "max = $limit" {unit = "%"} "about = \"held-out worst current error above threshold\"" ""
        }
        foreach {row figure bound value about} $rows {
            lappend lines {[[spec]]} "name = \"${name}_$row\"" "figure = \"devices.${name}_$figure\"" \
                "$bound = $value" "about = \"$about\"" ""
        }
    }

    set sample [dict get [lindex $figures 0] device name]
    foreach {fault test} {
        sigma_sign acm-dibl-direction
        qa_term_dropped acm-current-saturation
        n_forced_to_one acm-dibl-shift
        partition_coefficient acm-partition-2
    } {
        lappend lines {[[fault]]} "name = \"$fault\"" "patch = \"tests/faults/$fault.patch\"" \
            {command = "tclsh tests/all.tcl acm"} "says = \"failed: $test\"" ""
    }
    lappend lines {[[fault]]} {name = "plain_abs"} {patch = "tests/faults/plain_abs.patch"} \
        "fails = \"spec:${sample}_continuity_min\"" ""
    # each fault of a short-channel term is judged on the first DEVICE whose flavour keeps the term
    foreach {fault term row} {series_drain_only series oddness dibl_plain_vds dibl_vds continuity_min} {
        set carrier ""
        foreach entry $figures {
            if {$term in [::lacet::fit::kept_terms [dict get $entry device flavour]]} {
                set carrier [dict get $entry device name]
                break
            }
        }
        if {$carrier eq ""} {
            ::lacet::fail devices $fault "no DEVICE keeps the $term term, so the fault could change nothing"
        }
        lappend lines {[[fault]]} "name = \"$fault\"" "patch = \"tests/faults/$fault.patch\"" \
            "fails = \"spec:${carrier}_$row\"" ""
    }
    lappend lines {[[fault]]} {name = "sigma_sign_fast"} {patch = "tests/faults/sigma_sign_fast.patch"} \
        {build = "make -C src/lmsolve_acm"} {command = "tclsh tests/all.tcl acm"} {says = "failed: acm-fast-1"} ""
    foreach fault {sigma_sign_va qa_term_dropped_va plain_abs_va n_forced_to_one_va} {
        lappend lines {[[fault]]} "name = \"$fault\"" "patch = \"tests/faults/$fault.patch\"" \
            {build = "make osdi"} "fails = \"spec:${sample}_va_current\"" ""
    }
    foreach fault {charge_partition_va source_junction_va} {
        lappend lines {[[fault]]} "name = \"$fault\"" "patch = \"tests/faults/$fault.patch\"" \
            {build = "make osdi"} "fails = \"spec:${sample}_va_charge\"" ""
    }
    return [join $lines \n]
}

# Names of the spec rows that a locked limits file holds
proc ::lacet::report::locked_rows {path} {
    set names {}
    set number 0
    foreach line [split [::lacet::read_text $path] \n] {
        incr number
        if {[regexp {^\s*name\s*=} $line]} {
            if {![regexp {^\s*name\s*=\s*"([^"]+)"\s*$} $line -> name]} {
                ::lacet::fail $path "line $number" "a row name must be one quoted string"
            }
            lappend names $name
        }
    }
    return $names
}

# Term study report: the figures of every DEVICE with and without each
# short-channel term, and each term's verdict by the keep rule
proc ::lacet::report::terms {} {
    set studies [dict create]
    set seconds 0.0
    foreach device [::lacet::devices::set] {
        set name [dict get $device name]
        set study [::lacet::terms::read [::lacet::terms::path $name]]
        dict set studies $name $study
        set seconds [expr {$seconds + [dict get $study seconds]}]
    }
    set verdicts [::lacet::terms::decide $studies]

    set verdictRows {}
    foreach verdict $verdicts {
        set rises [lmap rise [dict get $verdict rises] {
            lassign $rise name figure old new
            format "%s %s %.2f to %.2f" $name $figure $old $new
        }]
        lappend verdictRows [list [dict get $verdict term] [join [dict get $::lacet::fit::terms [dict get $verdict term]] ", "] \
            [dict get $verdict devices] [format %.2f [dict get $verdict median_before]] \
            [format %.2f [dict get $verdict median_after]] [expr {[llength $rises] ? [join $rises "; "] : "none"}] \
            [expr {[dict get $verdict kept] ? "kept" : "rejected"}]]
    }
    set summaryRows {}
    dict for {name study} $studies {
        set none [dict get $study fits none]
        set final [::lacet::terms::final $study]
        lappend summaryRows [list $name [expr {[llength [dict get $study kept]] ? [join [dict get $study kept] ", "] : "none"}] \
            {*}[lmap figure {held split offsweep} {
                format "%.2f to %.2f" [dict get $none ${figure}_pct] [dict get $final ${figure}_pct]
            }]]
    }
    set termTables {}
    foreach term [dict keys $::lacet::fit::terms] {
        set rows {}
        dict for {name study} $studies {
            if {$term ni [dict get $study kept]} {
                continue
            }
            set without [dict get $study fits without_$term]
            set with [dict get $study fits with_$term]
            lappend rows [list $name {*}[lmap figure {held split offsweep} {
                format "%.2f to %.2f" [dict get $without ${figure}_pct] [dict get $with ${figure}_pct]
            }]]
        }
        if {[llength $rows]} {
            lappend termTables "### $term ([join [dict get $::lacet::fit::terms $term] {, }])" "" \
                [table {DEVICE "held-out worst (%)" "V_S-split worst (%)" "off-sweep worst (%)"} $rows] ""
        }
    }
    return [join [list \
        "<!-- Generated by lacet report terms; do not edit. -->" \
        "# Short-channel terms" "" \
        "Run: [run_line]. The term studies of [dict size $studies] DEVICEs took [format %.0f $seconds] s of fit\
time in all (make terms, one process a DEVICE)." "" \
        "Each DEVICE was fitted without any short-channel term (today's model), and for each term T that its\
flavour keeps, once with the other kept terms and once more with T added last, that fit started from the\
fitted set without T. Every fit was run twice: on the training points, for the held-out and off-sweep\
figures, and without the transfer curves at V_S = 0.2 and 0.6 V (scaled for 5 V), for the V_S-split figure.\
A term is kept when, over the device set, the median held-out worst error falls from the set without it to\
the set with it, and no DEVICE's held-out, V_S-split or off-sweep worst error rises by more than\
[format %g $::lacet::terms::rise_pct] point; a DEVICE whose flavour holds the term off counts in the median\
at its final set. The terms are added in the fit's order, [join [dict keys $::lacet::fit::terms] {, }]." "" \
        "## Verdicts" "" \
        [table {term parameters "DEVICEs with it" "median held-out without (%)" "median held-out with (%)" "rises over one point" verdict} $verdictRows] "" \
        "## Today's model against the final set" "" \
        "Worst errors in %, from the fit without any term to the fit with every kept term." "" \
        [table {DEVICE "kept terms" "held-out worst" "V_S-split worst" "off-sweep worst"} $summaryRows] "" \
        "## Each term, without it and with it" "" \
        {*}$termTables] \n]
}
