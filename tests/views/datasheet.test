package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-datasheet-[pid]]
file mkdir $scratch

set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}]
set device [dict create name nfet_01v8_l0p15_w1_t27 flavour nfet_01v8 type n l 0.15 w 1 temp 27 \
    vdd 1.8 group datasheet]

# A sweep whose kit currents are the evaluator's with a few % of ripple,
# classified as the fit classifies a real one
proc sweep_points {} {
    set points {}
    set n 0
    foreach curve [lacet::sweep::plan $::device] {
        for {set index 0} {$index < [dict get $curve count]} {incr index} {
            set bias {}
            foreach node {gate drain source} {
                lassign [dict get $curve $node] start step
                lappend bias [expr {$start + $index * $step}]
            }
            lassign $bias vg vd vs
            set current [expr {[lacet::acm::current $::values $vg $vd $vs] * (1.0 + 0.03 * sin($n))}]
            if {$current == 0} {
                set current 1e-18
            }
            lappend points [list [dict get $curve curve] [dict get $curve kind] [dict get $curve step] $index \
                $vg $vd $vs $current $current]
            incr n
        }
    }
    return [lacet::sweep::classify $::device $points]
}

# The figures of the devices bench for the synthetic sweep
proc bench_figures {classified {worstPct ""}} {
    set held [lacet::figures::held_out $::values [lacet::fit::held $classified]]
    if {$worstPct ne ""} {
        dict set held worst_pct $worstPct
    }
    set peaks [lacet::figures::treetop $::values 1.8]
    set figures [dict create fit [dict create values $::values] held_out $held peaks $peaks \
        oddness [lacet::figures::oddness $::values 1.8] continuity [lacet::figures::continuity $::values 1.8] \
        treetop [lacet::figures::treetop_summary $peaks 0.0258 1.2] set_aside 0 series_residual 0.0 \
        offsweep [dict create worst_pct 11.25 median_pct 3.5] \
        capacitance [dict create capacitances {8e-3 2.5e-16 1e-16 0.8 0.4} \
            worst [dict create cgg {pct 3.0} cgd {pct 7.0} cgs {pct 2.0} cdb {pct 1.0} csb {pct 1.0}]]]
    dict set figures misses [lacet::figures::misses $::device $figures]
    return $figures
}

puts "building a synthetic sweep"
set classified [sweep_points]
set figures [bench_figures $classified]
set data [lacet::datasheet::assemble $device $figures $classified [string repeat ab 32]]

puts "plotted series against their numbers"

test datasheet-series-1 {the histogram bins hold every held-out point once} -body {
    set counts {}
    foreach key {above below} {
        set histogram [lacet::datasheet::histogram {nfet_01v8 test} [dict get $data residuals $key]]
        lappend counts [tcl::mathop::+ {*}[dict get $histogram counts]]
    }
    set held [dict get $figures held_out]
    list [expr {[lindex $counts 0] == [dict get $held above]}] [expr {[lindex $counts 1] == [dict get $held below]}] \
        [expr {[tcl::mathop::+ {*}$counts] == [llength [lacet::fit::held $classified]]}]
} -result {1 1 1}

test datasheet-series-2 {the highest treetop peak drawn is the bench's treetop figure} -body {
    set highest [tcl::mathfunc::max {*}[lmap curve [dict get $data treetop] {lindex [dict get $curve peak] 1}]]
    expr {$highest * 1.2 * 0.0258 == [dict get $data summary treetop_peak_mphit]}
} -result 1

# Two sweep points at V_G = 0.60 and 0.62 V with 1.0 and 1.5 uA give
# g_m/I_D = ln(1.5)/0.02 V = 20.27326 /V at I_D = sqrt(1.0 x 1.5) uA, which
# is i_d = 1.224745 uA / 2 uA = 0.6123724
test datasheet-series-3 {the kit g_m/I_D of a point pair against the hand difference} -body {
    set pair [list \
        [dict create kind transfer_saturation step 0.0 vg 0.60 vd 1.8 vs 0.0 id 1.0e-6 kept 1] \
        [dict create kind transfer_saturation step 0.0 vg 0.62 vd 1.8 vs 0.0 id 1.5e-6 kept 1]]
    lassign [lindex [dict get [lacet::datasheet::efficiency $device $values $pair] kit] 0] x y
    list [format %.7f $x] [format %.5f $y]
} -result {0.6123724 20.27326}

test datasheet-series-4 {a pair with a point set aside draws no kit point} -body {
    set pair [list \
        [dict create kind transfer_saturation step 0.0 vg 0.60 vd 1.8 vs 0.0 id 1.0e-6 kept 0] \
        [dict create kind transfer_saturation step 0.0 vg 0.62 vd 1.8 vs 0.0 id 1.5e-6 kept 1]]
    dict get [lacet::datasheet::efficiency $device $values $pair] kit
} -result {}

test datasheet-offsweep-1 {the off-sweep worst and median stand in the table with their target} -body {
    set rows [lacet::datasheet::parameter_rows $data]
    lindex [lsearch -inline -index 0 $rows "off-sweep worst, median above"] 1
} -result {11.25 %, 3.50 % (target 10 %)}

test datasheet-series-5 {the worst capacitance error is the greater in either order} -body {
    set first [dict get $data figures]
    set second $first
    dict set second capacitance worst [dict create cgg {pct 7.0} cgd {pct 3.0} cgs {pct 2.0} cdb {pct 1.0} csb {pct 1.0}]
    lmap figuresSet [list $first $second] {
        set rows [lacet::datasheet::parameter_rows [dict set data figures $figuresSet]]
        lindex [lsearch -inline -index 0 $rows "worst capacitance error"] 1
    }
} -result {{7.0 % (target 5 %)} {7.0 % (target 5 %)}}

# Values from 0.1 to 4.0 get the axis 0 to 4 with a tick step of 1, so 16
# bins of 0.25. The value on the top edge goes in the last bin.
test datasheet-series-6 {each value lands in the bin that holds it} -body {
    set counts [dict get [lacet::datasheet::histogram {nfet_01v8 test} {0.1 0.6 1.1 1.2 3.9 4.0}] counts]
    set filled {}
    foreach index [lsearch -all -not -exact $counts 0] {
        lappend filled [list $index [lindex $counts $index]]
    }
    list [llength $counts] $filled
} -result {16 {{0 1} {2 1} {4 2} {15 2}}}

# The span is a tenth of VDD each side of V_X = 0, so -0.18 to 0.18 V at 1.8 V
test datasheet-series-7 {the symmetry curves run across the whole V_X span} -body {
    lmap curve [dict get $data symmetry] {
        set row [dict get $curve vg]
        foreach key {first second} {
            set points [dict get $curve $key]
            lappend row [llength $points] [format %.4f [lindex $points 0 0]] \
                [format %.4f [lindex $points 40 0]] [format %.4f [lindex $points end 0]]
        }
        set row
    }
} -result {{1.8 81 -0.1800 0.0000 0.1800 81 -0.1800 0.0000 0.1800} {0.9 81 -0.1800 0.0000 0.1800 81 -0.1800 0.0000 0.1800}}

puts "axes"

test datasheet-axis-1 {a linear range across zero gets round ticks on both sides} -body {
    set axis [lacet::svg::linear {nfet_01v8 test} -3.2 7.9]
    list [dict get $axis labels] [dict get $axis step]
} -result {{-5 0 5 10} 5.0}

test datasheet-axis-2 {a single value is widened to a range around it} -body {
    list [dict get [lacet::svg::linear {nfet_01v8 test} 5 5] labels] [dict get [lacet::svg::linear {nfet_01v8 test} 0 0] labels]
} -result {{4.4 4.6 4.8 5.0 5.2 5.4 5.6} {-1.0 -0.5 0.0 0.5 1.0}}

test datasheet-axis-3 {twelve decades get a tick each and a label every second one} -body {
    set axis [lacet::svg::logarithmic {nfet_01v8 test} 1e-12 1.0]
    list [llength [dict get $axis ticks]] [lsearch -all -inline -not [dict get $axis labels] {}]
} -result {13 {1e-12 1e-10 1e-8 1e-6 1e-4 1e-2 1e0}}

test datasheet-axis-4 {a log axis over a value of zero fails naming the panel} -body {
    lacet::svg::logarithmic {nfet_01v8 {L = 0.15 um g_m/I_D against i_d}} 0 10
} -returnCodes error -result {nfet_01v8: L = 0.15 um g_m/I_D against i_d: a log axis needs positive values, not 0 to 10}

test datasheet-axis-5 {a reversed range fails} -body {
    lacet::svg::linear {nfet_01v8 test} 2 1
} -returnCodes error -result {nfet_01v8: test: axis range 2.0 to 1.0 is reversed}

test datasheet-nan-1 {a series with a NaN fails naming the flavour and the panel} -body {
    set broken $data
    dict set broken residuals below [linsert [dict get $data residuals below] 3 NaN]
    lacet::datasheet::render nfet_01v8 [list $broken $data]
} -returnCodes error -result {nfet_01v8: L = 0.15 um below-threshold histogram: the plotted series holds 'NaN', not a finite number}

test datasheet-nan-2 {a point off its axes fails} -body {
    set plot [lacet::svg::plot {nfet_01v8 test} 0 0 380 290 [lacet::svg::linear {nfet_01v8 test} 0 1] \
        [lacet::svg::linear {nfet_01v8 test} 0 1] title x y]
    lacet::svg::line $plot {{0.5 0.5} {1.5 0.5}} black
} -returnCodes error -result {nfet_01v8: test: the value 1.5 lies outside its axis}

puts "document (xmllint and rsvg-convert)"

test datasheet-render-1 {the datasheet parses and renders to a PNG of its own size} -body {
    set path [file join $scratch nfet_01v8.svg]
    lacet::write_atomic $path [lacet::datasheet::render nfet_01v8 [list $data $data]]
    lacet::datasheet::check $path
} -result {1620 1452}

test datasheet-render-2 {a truncated datasheet fails the check} -body {
    set text [lacet::read_text [file join $scratch nfet_01v8.svg]]
    set path [file join $scratch truncated.svg]
    lacet::write_atomic $path [string range $text 0 [expr {[string length $text] / 2}]]
    lacet::datasheet::check $path
} -returnCodes error -match glob -result {*truncated.svg: xml: does not parse: *}

test datasheet-render-3 {a missing datasheet fails the check} -body {
    lacet::datasheet::check [file join $scratch none.svg]
} -returnCodes error -match glob -result {*none.svg: xml: does not parse: *}

# Replace a procedure for one test, keeping the original for restore_stubs
set stubbed {}
proc stub {name arguments body} {
    if {$name ni $::stubbed} {
        rename $name $name.saved
        lappend ::stubbed $name
    }
    proc $name $arguments $body
}

proc restore_stubs {} {
    foreach name $::stubbed {
        rename $name {}
        rename $name.saved $name
    }
    set ::stubbed {}
}

set savedBuild [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
set savedPath $::env(PATH)

proc restore_environment {} {
    restore_stubs
    set ::env(PATH) $::savedPath
    if {[llength $::savedBuild]} {
        set ::env(LACET_BUILD) [lindex $::savedBuild 0]
    } else {
        unset -nocomplain ::env(LACET_BUILD)
    }
}

test datasheet-write-1 {a sheet that fails its check leaves the last good sheet in place} -setup {
    set ::env(LACET_BUILD) [file join $scratch build]
    stub ::lacet::datasheet::devices {flavour} {return {first second}}
    stub ::lacet::datasheet::device_data {device} {return $::data}
    set good [lacet::datasheet::write nfet_01v8]
    set goodText [lacet::read_text $good]
    stub ::lacet::datasheet::render {flavour entries} {
        set text [::lacet::datasheet::render.saved $flavour $entries]
        return [string range $text 0 [expr {[string length $text] / 2}]]
    }
} -body {
    set code [catch {lacet::datasheet::write nfet_01v8} message]
    list $code [string match "$good: xml: does not parse: *" $message] \
        [expr {[lacet::read_text $good] eq $goodText}] [glob -nocomplain -tails -directory [file dirname $good] *]
} -cleanup {
    restore_environment
    file delete -force [file join $scratch build]
} -result {1 1 1 nfet_01v8.svg}

# A stand-in rsvg-convert on the PATH logs the PNG name of each check and
# hands the call on to the real tool
test datasheet-render-4 {checks of one sheet in two processes render to PNGs of different names} -setup {
    set svg [file join $scratch nfet_01v8.svg]
    lacet::write_atomic $svg [lacet::datasheet::render nfet_01v8 [list $data $data]]
    set log [file join $scratch png-names.txt]
    file delete -force $log
    set bin [file join $scratch bin]
    lacet::write_atomic [file join $bin rsvg-convert] [join [list "#!/bin/sh" "previous=" \
        {for argument in "$@"; do} \
        "    if \[ \"\$previous\" = -o \]; then echo \"\$argument\" >> '$log'; fi" \
        {    previous=$argument} "done" "exec '[auto_execok rsvg-convert]' \"\$@\""] \n]\n
    file attributes [file join $bin rsvg-convert] -permissions 0755
    set ::env(PATH) $bin:$::env(PATH)
    set child [file join $scratch check.tcl]
    lacet::write_atomic $child [join [list \
        [list set auto_path [linsert $::auto_path 0 [file join [lacet::root] lib]]] \
        "package require lacet" [list lacet::datasheet::check $svg]] \n]\n
} -body {
    exec [info nameofexecutable] $child
    lacet::datasheet::check $svg
    set names [split [string trim [lacet::read_text $log]] \n]
    list [llength $names] [llength [lsort -unique $names]] [glob -nocomplain -directory $scratch *.png]
} -cleanup {
    restore_environment
    file delete -force $bin $child $log
} -result {2 2 {}}

test datasheet-verdict-1 {a DEVICE that misses says so in the title block with its error and limit} -body {
    set missing [lacet::datasheet::assemble $device [bench_figures $classified 14.61] $classified [string repeat ab 32]]
    set text [lacet::datasheet::render nfet_01v8 [list $missing $data]]
    list [regexp -inline {L = 0.15 um MISSES: [^<]*} $text] [regexp -all {class="verdict" fill="#1e7b34"} $text]
} -result {{{L = 0.15 um MISSES: held-out worst error 14.61 % over the 10 % limit}} 1}

test datasheet-flavour-1 {a flavour outside the datasheet group fails} -body {
    lacet::datasheet::devices nokit
} -returnCodes error -result {datasheet: nokit: not a flavour of the datasheet group (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, nfet_g5v0d10v5)}

puts "legends and notes"

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Whether a segment from x0, y0 to x1, y1 enters a box {left top right bottom}
proc crosses {x0 y0 x1 y1 box} {
    lassign $box left top right bottom
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    set low 0.0
    set high 1.0
    foreach {p q} [list [expr {-$dx}] [expr {$x0 - $left}] $dx [expr {$right - $x0}] \
            [expr {-$dy}] [expr {$y0 - $top}] $dy [expr {$bottom - $y0}]] {
        if {$p == 0} {
            if {$q < 0} {
                return 0
            }
            continue
        }
        set t [expr {double($q) / $p}]
        if {$p < 0} {
            set low [expr {max($low, $t)}]
        } else {
            set high [expr {min($high, $t)}]
        }
        if {$low > $high} {
            return 0
        }
    }
    return 1
}

# Legend boxes of an SVG text, and for each the plotted curves and markers
# that enter it, as {legend count {covered ...}}
proc legend_overlaps {text} {
    set boxes {}
    foreach key [regexp -all -inline {<g class="key">.*?</g>} $text] {
        regexp {<rect x="([^"]+)" y="([^"]+)" width="([^"]+)" height="([^"]+)"} $key -> x y width height
        lappend boxes [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    }
    set plotted [regsub -all {<g class="key">.*?</g>} $text ""]

    # every plotted curve and diamond as segments, every circle as a point with its radius
    set segments {}
    foreach {- shape points} [regexp -all -inline {<(polyline|polygon) points="([^"]+)"} $plotted] {
        set pixels [lmap pair $points {split $pair ,}]
        if {$shape eq "polygon" || [llength $pixels] == 1} {
            lappend pixels [lindex $pixels 0]
        }
        foreach start [lrange $pixels 0 end-1] end [lrange $pixels 1 end] {
            lappend segments [list {*}$start {*}$end]
        }
    }
    set circles [lmap {- x y r} [regexp -all -inline {<circle cx="([^"]+)" cy="([^"]+)" r="([^"]+)"} $plotted] {
        list $x $y $r
    }]

    set covered {}
    foreach box $boxes {
        lassign $box left top right bottom
        foreach segment $segments {
            if {[crosses {*}$segment $box]} {
                lappend covered [list $box curve $segment]
            }
        }
        foreach circle $circles {
            lassign $circle x y r
            if {$x + $r > $left && $x - $r < $right && $y + $r > $top && $y - $r < $bottom} {
                lappend covered [list $box marker $circle]
            }
        }
    }
    return [list [llength $boxes] $covered]
}

test datasheet-legend-1 {no legend of the committed sample sheet covers a curve or a marker} -body {
    legend_overlaps [lacet::read_text [file join $root views datasheets nfet_01v8.svg]]
} -result {8 {}}

test datasheet-legend-2 {no legend of a sheet drawn from the synthetic sweep covers a curve or a marker} -body {
    legend_overlaps [lacet::datasheet::render nfet_01v8 [list $data $data]]
} -result {8 {}}

# A diagonal from the bottom-left to the top-right corner runs under the
# legend's old place in the top-right corner, so the legend goes top-left
test datasheet-legend-3 {a curve through the top-right corner moves the legend to a clear corner} -body {
    set context {nfet_01v8 test}
    set plot [lacet::svg::plot $context 0 0 380 290 [lacet::svg::linear $context 0 1] \
        [lacet::svg::linear $context 0 1] title x y]
    set diagonal [lmap k [lacet::iota 11] {list [expr {$k / 10.0}] [expr {$k / 10.0}]}]
    set entries {{"ACM fit" "#1f5fbf" "" ""} {"kit (sweep)" "#222222" "" circle}}
    lassign [lacet::svg::legend_size $entries 1] width height
    set corner [list [expr {[dict get $plot right] - $width - 4}] [expr {[dict get $plot top] + 4}]]
    set drawn [lacet::svg::line $plot $diagonal black]
    set before [legend_overlaps [join [concat $drawn [lacet::svg::legend $plot $entries $corner]] \n]]
    set place [lacet::svg::spot $plot [lacet::svg::occupancy $plot [list [list line $diagonal]]] [list $width $height]]
    set after [legend_overlaps [join [concat $drawn [lacet::svg::legend $plot $entries $place]] \n]]
    list [expr {[llength [lindex $before 1]] > 0}] [expr {$place eq [list [expr {[dict get $plot left] + 4}] [expr {[dict get $plot top] + 4}]]}] $after
} -result {1 1 {1 {}}}

# Curves on all four edges of the data leave no clear place inside the
# axes, so the y axis is raised, to 1.1 and so to the next tick at 1.5, and
# the legend sits above the top curve
test datasheet-legend-4 {a panel with no clear edge raises its y axis for the legend} -body {
    set context {nfet_01v8 test}
    set series [list [list line {{0 0} {1 0}}] [list line {{0 1} {1 1}}] [list line {{0 0} {0 1}}] [list line {{1 0} {1 1}}]]
    lassign [lacet::datasheet::keyed $context 0 0 [lacet::svg::linear $context 0 1] 0 1 {title x y} \
        {{"ACM fit" "#1f5fbf" "" ""}} $series] plot legend
    set drawn [concat {*}[lmap entry $series {lacet::svg::line $plot [lindex $entry 1] black}]]
    regexp {<rect x="[^"]+" y="([^"]+)" width="[^"]+" height="([^"]+)"} [join $legend] -> top height
    list [dict get $plot yaxis high] [expr {$top + $height < [lacet::svg::ypixel $plot 1.0]}] \
        [legend_overlaps [join [concat $drawn $legend] \n]]
} -result {1.5 1 {1 {}}}

# Text of the notes under a panel column, joined into one string
proc note_text {lines column} {
    set rows [lmap {- row} [regexp -all -inline [format {<text x="%s" y="[^"]+" class="label">([^<]*)</text>} $column] \
        [join $lines \n]] {set row}]
    return [join $rows " "]
}

# The recorded curve is the kit's drain and source current at V_D = 5 V.
# Its 12 points below the threshold of 200 nA (100 nA a square, W/L = 2)
# part by 46 % at V_G = 0 and least, by 10.67 %, at V_G = 0.61 V, all over
# 1 %, so the filter sets every one aside and the g_m/I_D panel gets no kit
# point there.
test datasheet-note-1 {the 5 V curve that has no kit point below threshold says why under its panel} -body {
    set sweep [lacet::sweep::read_lines [file join $root tests cases datasheet nfet_g5v0d10v5_vs0_saturation.tsv]]
    set recorded [lacet::sweep::classify [dict get $sweep device] [dict get $sweep points]]
    set weak [lacet::datasheet::weak $recorded]
    set noted $data
    dict set noted weak $weak
    list [dict get $weak below] [dict get $weak kept] [format %.4f [dict get $weak least]] \
        [note_text [lacet::datasheet::section nfet_01v8 $noted 0] 20.00]
} -result {12 0 0.1067 {No kit point below threshold: there the drain current exceeds the source current by 10.7 % or more (body current), over the filter's 1 % agreement, so all 12 points are set aside.}}

test datasheet-note-2 {a curve whose points below threshold are kept has no note under its panel} -body {
    set weak [dict get $data weak]
    list [expr {[dict get $weak below] > 0}] [expr {[dict get $weak kept] == [dict get $weak below]}] \
        [note_text [lacet::datasheet::section nfet_01v8 $data 0] 20.00]
} -result {1 1 {}}

# At V_G = VDD the source and drain charges part by delta = 0.01 within a
# fraction of a millivolt, inside the 1 mV step, and the samples either side
# of V_X = 0 are near +1 and -1 of the largest; at VDD/2 the smoothing is wider
test datasheet-note-3 {the second-derivative panel names the step that cannot resolve the V_G = VDD curve} -body {
    lassign [dict get $data symmetry] full half
    set second [dict get $full second]
    set largest [tcl::mathfunc::max {*}[lmap point $second {expr {abs([lindex $point 1])}}]]
    set text [note_text [lacet::datasheet::section nfet_01v8 $data 0] 1220.00]
    list [expr {[dict get $full smoothing] < 1e-3}] [dict get $half smoothing] \
        [expr {[lindex $second 39 1] / $largest > 0.5}] [expr {[lindex $second 41 1] / $largest < -0.5}] \
        [regsub {[0-9.]+ mV of} $text {X mV of}] \
        [expr {[regexp {within ([0-9.]+) mV} $text -> width] && $width == [format %.2f [expr {1e3 * [dict get $full smoothing]}]]}]
} -result {1 {} 1 1 {At V_G = 1.8 V the curve changes sign within X mV of V_X = 0, where |Q'_F - Q'_R| is smoothed, so the 1 mV difference step cannot resolve it and the plot shows a jump.} 1}

file delete -force $scratch
cleanupTests
