# Device datasheets

namespace eval ::lacet::datasheet {
    variable width 1620
    variable panel {380 290}
    variable columns {20 420 820 1220}
    # points of each drawn evaluator curve
    variable treetopPoints 90
    variable symmetryPoints 81
    # V_X range of the symmetry plot as a fraction of VDD, and its difference step in volts
    variable symmetrySpan 0.1
    variable symmetryStep 1e-3
    # room under the lower panels for a note of up to three lines
    variable noteBand 24
    variable colours {kit "#222222" acm "#1f5fbf" half "#c0392b" peak "#c0392b" miss "#c0392b" pass "#1e7b34"}
    variable steps {"#1f5fbf" "#2a9d8f" "#6a994e" "#bc6c25" "#9c2f6b" "#5e548e"}
}

# Flavours of the datasheet group, in the device set's order
proc ::lacet::datasheet::flavours {} {
    set result {}
    foreach {flavour lengths vdd} $::lacet::devices::datasheet {
        lappend result $flavour
    }
    return $result
}

proc ::lacet::datasheet::path {flavour} {
    return [::lacet::build_dir datasheets $flavour.svg]
}

# The datasheet DEVICEs of a flavour, shortest first
proc ::lacet::datasheet::devices {flavour} {
    if {$flavour ni [flavours]} {
        ::lacet::fail datasheet $flavour "not a flavour of the datasheet group ([join [flavours] {, }])"
    }
    set result {}
    foreach device [::lacet::devices::set] {
        if {[dict get $device group] eq "datasheet" && [dict get $device flavour] eq $flavour} {
            lappend result $device
        }
    }
    set sorted [lsort -real -index 1 [lmap device $result {list $device [dict get $device l]}]]
    return [lmap pair $sorted {lindex $pair 0}]
}

# Held-out errors: relative in % above threshold, log10 in decades below
proc ::lacet::datasheet::residuals {values held} {
    set above {}
    set below {}
    foreach point $held {
        lassign $point vg vd vs id isAbove
        set model [::lacet::acm::current $values $vg $vd $vs]
        if {$isAbove} {
            lappend above [expr {100.0 * ($model - $id) / $id}]
        } elseif {$model * $id > 0} {
            lappend below [expr {log10($model / $id)}]
        } else {
            lappend below NaN
        }
    }
    return [dict create above $above below $below]
}

# Bin edges and counts of a histogram, a quarter of a tick step a bin
proc ::lacet::datasheet::histogram {context values} {
    ::lacet::svg::finite $context $values
    if {![llength $values]} {
        return [dict create edges {} counts {} axis {}]
    }
    set axis [::lacet::svg::linear $context [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    set width [expr {[dict get $axis step] / 4.0}]
    set low [dict get $axis low]
    set count [expr {int(round(([dict get $axis high] - $low) / $width))}]
    set edges [lmap k [::lacet::iota [expr {$count + 1}]] {expr {$low + $k * $width}}]
    set counts [lrepeat $count 0]
    foreach value $values {
        set index [expr {min($count - 1, int(floor(($value - $low) / $width)))}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return [dict create edges $edges counts $counts axis $axis]
}

# g_m/I_D against i_d at V_S = 0 in saturation: the kit from each pair of
# neighbouring kept sweep points, the evaluator at the same gate voltages
proc ::lacet::datasheet::efficiency {device values classified} {
    lassign $values vt0 gamma phi is
    set vdd [dict get $device vdd]
    set curve {}
    foreach point $classified {
        if {[dict get $point kind] eq "transfer_saturation" && [dict get $point step] == 0} {
            lappend curve $point
        }
    }
    set kit {}
    set acm {}
    foreach first [lrange $curve 0 end-1] second [lrange $curve 1 end] {
        if {![dict get $first kept] || ![dict get $second kept]
                || [dict get $first id] <= 0 || [dict get $second id] <= 0} {
            continue
        }
        set v1 [dict get $first vg]
        set v2 [dict get $second vg]
        set i1 [dict get $first id]
        set i2 [dict get $second id]
        lappend kit [list [expr {sqrt($i1 * $i2) / $is}] [expr {log($i2 / $i1) / ($v2 - $v1)}]]
        set vg [expr {($v1 + $v2) / 2.0}]
        lappend acm [list [expr {[::lacet::acm::current $values $vg $vdd 0.0] / $is}] \
            [::lacet::figures::efficiency $values $vg $vdd 0.0]]
    }
    return [dict create kit $kit acm $acm]
}

# Points below threshold on the V_S = 0 saturation curve, those the filter
# keeps, and the least relative difference of drain and source current
# among the others
proc ::lacet::datasheet::weak {classified} {
    set below 0
    set kept 0
    set least ""
    foreach point $classified {
        if {[dict get $point kind] ne "transfer_saturation" || [dict get $point step] != 0 || [dict get $point above]} {
            continue
        }
        incr below
        if {[dict get $point kept]} {
            incr kept
            continue
        }
        set id [dict get $point id]
        set is [dict get $point is]
        set parted [expr {abs($id - $is) / max(abs($id), abs($is))}]
        set least [expr {$least eq "" ? $parted : min($least, $parted)}]
    }
    return [dict create below $below kept $kept least $least]
}

# Treetop curves of the evaluator, g_m/I_D against V_G at each V_S step,
# with the peaks of the devices bench
proc ::lacet::datasheet::treetop {device values peaks} {
    variable treetopPoints
    set vdd [dict get $device vdd]
    set curves {}
    foreach entry $peaks {
        set vs [dict get $entry vs]
        set curve {}
        for {set k 1} {$k < $treetopPoints} {incr k} {
            set vg [expr {$vs + $vdd * $k / $treetopPoints}]
            lappend curve [list $vg [::lacet::figures::efficiency $values $vg $vdd $vs]]
        }
        lappend curves [dict create vs $vs points $curve peak [list [dict get $entry vg] [dict get $entry peak]]]
    }
    return $curves
}

# First and second derivatives of I_D in V_X about V_DS = 0 on the Gummel
# circuit, at V_G = VDD and VDD/2, in uS and uA/V^2
proc ::lacet::datasheet::symmetry {device values} {
    variable symmetryPoints
    variable symmetrySpan
    variable symmetryStep
    set vdd [dict get $device vdd]
    set span [expr {$symmetrySpan * $vdd}]
    set h $symmetryStep
    set result {}
    foreach gate [list $vdd [expr {$vdd / 2.0}]] {
        # half-width in V_X of the smoothing of |Q'_F - Q'_R|, if inside one step
        set smoothing ""
        if {[::lacet::figures::spread $values $gate $vdd $h] >= $::lacet::acm::delta} {
            set smoothing [::lacet::figures::step $values $gate $vdd $::lacet::acm::delta]
        }
        set first {}
        set second {}
        for {set k 0} {$k < $symmetryPoints} {incr k} {
            set vx [expr {-$span + 2.0 * $span * $k / ($symmetryPoints - 1)}]
            set up [::lacet::figures::gummel $values $gate $vdd [expr {$vx + $h}]]
            set centre [::lacet::figures::gummel $values $gate $vdd $vx]
            set down [::lacet::figures::gummel $values $gate $vdd [expr {$vx - $h}]]
            lappend first [list $vx [expr {1e6 * ($up - $down) / (2.0 * $h)}]]
            lappend second [list $vx [expr {1e6 * ($up - 2.0 * $centre + $down) / ($h * $h)}]]
        }
        lappend result [dict create vg $gate first $first second $second smoothing $smoothing]
    }
    return $result
}

# Everything a datasheet draws for one DEVICE, from its files
proc ::lacet::datasheet::device_data {device} {
    set name [dict get $device name]
    set figures [::lacet::devbench::figures $name]
    return [assemble $device $figures [dict get $figures classified] \
        [::lacet::sweep::deck_hash [::lacet::sweep::path $name]]]
}

# Everything a datasheet draws for one DEVICE, from its figures and its
# classified sweep points
proc ::lacet::datasheet::assemble {device figures classified hash} {
    set values [dict get $figures fit values]
    return [dict create device $device figures $figures values $values hash $hash \
        summary [::lacet::devbench::summary $figures] \
        residuals [residuals $values [::lacet::fit::held $classified]] \
        efficiency [efficiency $device $values $classified] weak [weak $classified] \
        treetop [treetop $device $values [dict get $figures peaks]] \
        symmetry [symmetry $device $values]]
}

# Parameter rows {label value} of one DEVICE
proc ::lacet::datasheet::parameter_rows {data} {
    set device [dict get $data device]
    set vdd [dict get $device vdd]
    set values [dict get $data values]
    lassign $values vt0 gamma phi is sigma zeta lambda theta ideality ve eta sigmad kd rs phit
    set figures [dict get $data figures]
    set held [dict get $figures held_out]
    set summary [dict get $data summary]
    lassign [dict get $figures capacitance capacitances] cox cov cj pb mj
    lassign [::lacet::acm::channel $values $vdd $vdd 0.0] - - - shortening
    set worstCapacitance 0.0
    dict for {kind worst} [dict get $figures capacitance worst] {
        set worstCapacitance [expr {max($worstCapacitance, [dict get $worst pct])}]
    }
    return [list \
        [list "n at pinch-off, V_S = 0" [format %.4f [::lacet::acm::slope $gamma $phi $phit 0.0]]] \
        [list "V_P0 at V_G = VDD" [format "%.4f V" [::lacet::acm::pinchoff0 $vt0 $gamma $phi $phit $vdd]]] \
        [list "I_S" [format "%.4g A" $is]] \
        [list "sigma (DIBL)" [format %.4g $sigma]] \
        [list "zeta" [format %.4g $zeta]] \
        [list "v_lim" [format "%.4g m/s" [::lacet::capacitance::velocity $device $values $cox]]] \
        [list "lambda (Delta-L)" [format "%.4g 1/V" $lambda]] \
        [list "V_E (Delta-L)" [format "%.4g V" $ve]] \
        [list "L/L_eq at V_G = V_D = VDD" [format %.4f $shortening]] \
        [list "sigma_d, k_d (DIBL with V_DS)" [format "%.4g, %.4g 1/V" $sigmad $kd]] \
        [list "R_S per end" [format "%.4g ohm" $rs]] \
        [list "V_T0" [format "%.4f V" $vt0]] \
        [list "gamma" [format "%.4f V^0.5" $gamma]] \
        [list "phi" [format "%.4f V" $phi]] \
        [list "theta (mobility)" [format "%.4g 1/V" $theta]] \
        [list "eta (depletion in the mobility)" [format %.4g $eta]] \
        [list "m (ideality)" [format %.4f $ideality]] \
        [list "phi_t" [format "%.4f mV" [expr {1e3 * $phit}]]] \
        [list "C'ox" [format "%.4f fF/um^2" [expr {1e3 * $cox}]]] \
        [list "overlap per side" [format "%.4f fF" [expr {1e15 * $cov}]]] \
        [list "junction at 0 V, PB, MJ" [format "%.4f fF, %.3f V, %.3f" [expr {1e15 * $cj}] $pb $mj]] \
        [list "held-out worst above threshold" [format "%.2f %% (limit %g %%)" [dict get $held worst_pct] \
            [::lacet::figures::limit_pct $device]]] \
        [list "held-out median above threshold" [format "%.2f %%" [dict get $held median_pct]]] \
        [list "held-out worst, median below" [format "%.3f, %.3f decades" [dict get $held worst_decades] \
            [dict get $held median_decades]]] \
        [list "held-out points above, below" "[dict get $held above], [dict get $held below]"] \
        [list "off-sweep worst, median above" [format "%.2f %%, %.2f %% (target %g %%)" \
            [dict get $figures offsweep worst_pct] [dict get $figures offsweep median_pct] \
            [::lacet::figures::limit_pct $device]]] \
        [list "points set aside by the filter" [dict get $figures set_aside]] \
        [list "worst capacitance error" [format "%.1f %% (target 5 %%)" $worstCapacitance]] \
        [list "oddness" [format %.3g [dict get $summary oddness]]] \
        [list "continuity ratio, least and greatest" [format "%.3f, %.3f" [dict get $summary continuity_min] \
            [dict get $summary continuity_max]]] \
        [list "highest treetop peak times m phi_t" [format %.5f [dict get $summary treetop_peak_mphit]]]]
}

# Verdict of one DEVICE, with the measured error and its limit
proc ::lacet::datasheet::verdict {data} {
    set device [dict get $data device]
    set held [dict get $data figures held_out]
    set misses [dict get $data figures misses]
    set length [format "L = %g um" [dict get $device l]]
    if {[llength $misses]} {
        return [list miss "$length MISSES: [join $misses {; }]"]
    }
    return [list pass [format "%s passes: held-out worst %.2f %% within the %g %% limit" $length \
        [dict get $held worst_pct] [::lacet::figures::limit_pct $device]]]
}

# Drawn lines of one DEVICE's section at a vertical offset
proc ::lacet::datasheet::section {flavour data top} {
    variable panel
    variable columns
    variable colours
    variable steps
    variable symmetryStep
    lassign $panel w h
    set device [dict get $data device]
    set length [format "L = %g um" [dict get $device l]]
    set lines [list [format {<text x="20" y="%s" class="head">%s, W = %g um, %g C, VDD = %g V</text>} \
        [::lacet::svg::number [expr {$top + 18}]] [::lacet::svg::escape $length] [dict get $device w] \
        [dict get $device temp] [dict get $device vdd]]]
    set row1 [expr {$top + 28}]
    set row2 [expr {$row1 + $h + 14}]

    # parameter table over two panel widths
    lappend lines [format {<text x="%s" y="%s" class="title">Fitted parameters and figures</text>} \
        [lindex $columns 0] [::lacet::svg::number [expr {$row1 + 16}]]]
    set rows [parameter_rows $data]
    set half [expr {([llength $rows] + 1) / 2}]
    lappend lines {*}[::lacet::svg::table [lindex $columns 0] [expr {$row1 + 22}] {0 200} [lrange $rows 0 $half-1] 17]
    lappend lines {*}[::lacet::svg::table [expr {[lindex $columns 0] + 400}] [expr {$row1 + 22}] {0 210} [lrange $rows $half end] 17]

    # histograms of the held-out residuals
    foreach key {above below} column [lrange $columns 2 3] title {"Held-out error above threshold" "Held-out error below threshold"} \
            unit {"model - kit (%)" "log10(model/kit) (decades)"} {
        set context [list $flavour "$length $key-threshold histogram"]
        set values [dict get $data residuals $key]
        set histogram [histogram $context $values]
        if {![llength $values]} {
            lappend lines [format {<text x="%s" y="%s" class="label">%s: no held-out point</text>} $column \
                [::lacet::svg::number [expr {$row1 + 40}]] [::lacet::svg::escape $title]]
            continue
        }
        set yaxis [::lacet::svg::linear $context 0 [tcl::mathfunc::max {*}[dict get $histogram counts]]]
        set plot [::lacet::svg::plot $context $column $row1 $w $h [dict get $histogram axis] $yaxis \
            "$title ([llength $values] points)" $unit "points"]
        lappend lines {*}[::lacet::svg::frame $plot]
        lappend lines {*}[::lacet::svg::bars $plot [dict get $histogram edges] [dict get $histogram counts] [dict get $colours acm]]
    }

    # g_m/I_D against i_d
    set context [list $flavour "$length g_m/I_D against i_d"]
    set kit [dict get $data efficiency kit]
    set acm [dict get $data efficiency acm]
    set xs [lmap point [concat $kit $acm] {lindex $point 0}]
    set ys [lmap point [concat $kit $acm] {lindex $point 1}]
    ::lacet::svg::finite $context [concat $xs $ys]
    lassign [keyed $context [lindex $columns 0] $row2 \
        [::lacet::svg::logarithmic $context [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] \
        [expr {min(0.0, [tcl::mathfunc::min {*}$ys])}] [tcl::mathfunc::max {*}$ys] \
        {"g_m/I_D at V_S = 0, V_D = VDD" "i_d = I_D / I_S" "g_m/I_D (1/V)"} \
        [list [list "kit (sweep)" [dict get $colours kit] "" circle] [list "ACM fit" [dict get $colours acm] "" ""]] \
        [list [list line $acm] [list markers $kit 2.0]]] plot legend
    lappend lines {*}[::lacet::svg::frame $plot]
    lappend lines {*}[::lacet::svg::line $plot $acm [dict get $colours acm]]
    lappend lines {*}[::lacet::svg::markers $plot $kit [dict get $colours kit] circle 2.0]
    lappend lines {*}$legend
    set weak [dict get $data weak]
    if {[dict get $weak below] && ![dict get $weak kept]} {
        lappend lines {*}[::lacet::svg::note $plot [format "No kit point below threshold: there the drain current\
            exceeds the source current by %.1f %% or more (body current), over the filter's %g %% agreement,\
            so all %d points are set aside." [expr {100.0 * [dict get $weak least]}] \
            [expr {100.0 * $::lacet::sweep::agreement}] [dict get $weak below]]]
    }

    # treetop
    set context [list $flavour "$length treetop"]
    set curves [dict get $data treetop]
    set peaks [lmap curve $curves {dict get $curve peak}]
    set all [concat {*}[lmap curve $curves {dict get $curve points}]]
    set xs [lmap point $all {lindex $point 0}]
    set ys [concat [lmap point $all {lindex $point 1}] [lmap peak $peaks {lindex $peak 1}]]
    ::lacet::svg::finite $context [concat $xs $ys]
    set entries {}
    set series [list [list markers $peaks 4.0]]
    foreach curve $curves colour $steps {
        lappend entries [list [format "V_S = %.2f V" [dict get $curve vs]] $colour "" ""]
        lappend series [list line [dict get $curve points]]
    }
    lappend entries [list "peak" [dict get $colours peak] "" diamond]
    lassign [keyed $context [lindex $columns 1] $row2 [::lacet::svg::linear $context 0.0 [tcl::mathfunc::max {*}$xs]] \
        0.0 [tcl::mathfunc::max {*}$ys] {"Treetop: g_m/I_D of the fit, V_D = VDD" "V_G (V)" "g_m/I_D (1/V)"} \
        $entries $series] plot legend
    lappend lines {*}[::lacet::svg::frame $plot]
    foreach curve $curves colour $steps {
        lappend lines {*}[::lacet::svg::line $plot [dict get $curve points] $colour "" 1.3]
    }
    lappend lines {*}[::lacet::svg::markers $plot $peaks [dict get $colours peak] diamond]
    lappend lines {*}$legend

    # symmetry about V_DS = 0, each curve over its largest magnitude
    foreach key {first second} column [lrange $columns 2 3] \
            title {"Symmetry: dI_D/dV_X, Gummel circuit" "Symmetry: d2I_D/dV_X2, Gummel circuit"} \
            unit {uS uA/V^2} {
        set context [list $flavour "$length symmetry $key derivative"]
        set curves {}
        foreach entry [dict get $data symmetry] {
            set points [dict get $entry $key]
            ::lacet::svg::finite $context [concat {*}$points]
            set largest [tcl::mathfunc::max {*}[lmap point $points {expr {abs([lindex $point 1])}}]]
            if {$largest == 0} {
                ::lacet::fail $flavour [lindex $context 1] "the curve at V_G = [dict get $entry vg] V is zero everywhere"
            }
            lappend curves [dict create vg [dict get $entry vg] largest $largest smoothing [dict get $entry smoothing] \
                points [lmap point $points {list [lindex $point 0] [expr {[lindex $point 1] / $largest}]}]]
        }
        set all [concat {*}[lmap curve $curves {dict get $curve points}]]
        set xs [lmap point $all {lindex $point 0}]
        set ys [lmap point $all {lindex $point 1}]
        set entries {}
        set series {}
        foreach curve $curves colour [list [dict get $colours acm] [dict get $colours half]] dash {"" "5 3"} {
            lappend entries [list [format "V_G = %g V, %.3g %s" [dict get $curve vg] [dict get $curve largest] $unit] \
                $colour $dash ""]
            lappend series [list line [dict get $curve points]]
        }
        lassign [keyed $context $column $row2 \
            [::lacet::svg::linear $context [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] \
            [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] \
            [list $title "V_X = V_D - V_S (V)" "over its largest magnitude"] $entries $series] plot legend
        lappend lines {*}[::lacet::svg::frame $plot]
        foreach curve $curves colour [list [dict get $colours acm] [dict get $colours half]] dash {"" "5 3"} {
            lappend lines {*}[::lacet::svg::line $plot [dict get $curve points] $colour $dash]
        }
        lappend lines {*}$legend
        if {$key ne "second"} {
            continue
        }

        # say where the difference step is too coarse for a curve
        set sentences {}
        foreach curve $curves {
            if {[dict get $curve smoothing] ne ""} {
                lappend sentences [format "At V_G = %g V the curve changes sign within %.2f mV of V_X = 0, where\
                    |Q'_F - Q'_R| is smoothed, so the %g mV difference step cannot resolve it and the plot shows\
                    a jump." [dict get $curve vg] [expr {1e3 * [dict get $curve smoothing]}] [expr {1e3 * $symmetryStep}]]
            }
        }
        if {[llength $sentences]} {
            lappend lines {*}[::lacet::svg::note $plot [join $sentences " "]]
        }
    }
    return $lines
}

# A panel and its legend, the y axis raised a tenth of its range at a time
# until the legend, in one column or two, has a clear place against an edge
proc ::lacet::datasheet::keyed {context x y xaxis low high titles entries series} {
    variable panel
    lassign $panel w h
    lassign $titles title xlabel ylabel
    set range [expr {$high > $low ? $high - $low : max(abs($high), 1.0)}]
    for {set raise 0} {$raise <= 10} {incr raise} {
        set yaxis [::lacet::svg::linear $context $low [expr {$high + 0.1 * $raise * $range}]]
        set plot [::lacet::svg::plot $context $x $y $w $h $xaxis $yaxis $title $xlabel $ylabel]
        set grid [::lacet::svg::occupancy $plot $series]
        foreach columns {1 2} {
            set place [::lacet::svg::spot $plot $grid [::lacet::svg::legend_size $entries $columns]]
            if {[llength $place]} {
                return [list $plot [::lacet::svg::legend $plot $entries $place $columns]]
            }
        }
    }
    ::lacet::fail {*}$context "no clear place for the legend with the y axis raised to twice its range"
}

# The whole datasheet of a flavour from its DEVICEs' data
proc ::lacet::datasheet::render {flavour entries} {
    variable width
    variable panel
    variable colours
    variable noteBand
    lassign $panel w h
    set first [dict get [lindex $entries 0] device]
    set lines [list [format {<text x="20" y="30" class="head">sky130_fd_pr__%s: ACM model fitted to the kit model</text>} \
        [::lacet::svg::escape $flavour]]]
    set hashes [lmap entry $entries {
        format "%s (L = %g um)" [string range [dict get $entry hash] 0 11] [dict get $entry device l]
    }]
    lappend lines [format {<text x="20" y="50" class="label">%s</text>} [::lacet::svg::escape \
        "Fitted by lacet fit on the sweeps of decks [join $hashes { and }], held-out points every third point of each curve, figures of lacet bench devices."]]
    set y 70
    foreach entry $entries {
        lassign [verdict $entry] kind text
        lappend lines [format {<text x="20" y="%d" class="verdict" fill="%s">%s</text>} $y [dict get $colours $kind] \
            [::lacet::svg::escape $text]]
        incr y 18
    }
    set top [expr {$y + 6}]
    foreach entry $entries {
        lappend lines {*}[section $flavour $entry $top]
        set top [expr {$top + 28 + 2 * $h + 14 + 24 + $noteBand}]
    }
    return [::lacet::svg::document $width [expr {int($top)}] "sky130_fd_pr__$flavour datasheet" $lines]
}

# Check that a datasheet parses as XML and renders to a PNG of its own size,
# with messages that give name in place of the checked path
proc ::lacet::datasheet::check {path {name ""}} {
    if {$name eq ""} {
        set name $path
    }
    foreach tool {xmllint rsvg-convert} {
        if {[auto_execok $tool] eq ""} {
            ::lacet::fail $name $tool "not installed, so the datasheet cannot be checked"
        }
    }
    if {[catch {exec xmllint --noout $path 2>@1} message]} {
        ::lacet::fail $name xml "does not parse: [lindex [split $message \n] 0]"
    }
    if {![regexp {<svg [^>]*width="([0-9]+)" height="([0-9]+)"} [::lacet::read_text $path] -> width height]} {
        ::lacet::fail $name svg "no width and height on the svg element"
    }

    # Render to a PNG named for this process, so that a concurrent run
    # cannot overwrite or delete it
    set png [file rootname $name].check[pid].png
    try {
        if {[catch {exec rsvg-convert $path -o $png 2>@1} message]} {
            ::lacet::fail $name render "rsvg-convert failed: [lindex [split $message \n] 0]"
        }
        set channel [open $png rb]
        set header [read $channel 24]
        close $channel
    } finally {
        file delete -force $png
    }
    if {[string length $header] < 24 || [string range $header 12 15] ne "IHDR"
            || [binary scan $header @16II pngWidth pngHeight] != 2} {
        ::lacet::fail $name render "rsvg-convert wrote no PNG header"
    }
    if {$pngWidth != $width || $pngHeight != $height} {
        ::lacet::fail $name render "the PNG is $pngWidth by $pngHeight, the SVG $width by $height"
    }
    return [list $width $height]
}

# Write the datasheet of one flavour and check it
proc ::lacet::datasheet::write {flavour} {
    set entries [lmap device [devices $flavour] {device_data $device}]
    if {[llength $entries] != 2} {
        ::lacet::fail datasheet $flavour "[llength $entries] DEVICEs in the datasheet group, expected 2"
    }

    # Check the sheet under a temporary name and rename it only when it
    # passes, so a failed check leaves the last good sheet in place
    set path [path $flavour]
    set temporary $path.new[pid]
    try {
        ::lacet::write_atomic $temporary [render $flavour $entries]
        lassign [check $temporary $path] width height
        file rename -force $temporary $path
    } on error {message options} {
        file delete -force $temporary
        return -options $options $message
    }
    ::lacet::progress "wrote $path, $width by $height px"
    return $path
}
