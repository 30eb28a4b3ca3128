package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-datasheet-[pid]]
file mkdir $scratch

set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 phit 0.0258}]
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
        treetop [lacet::figures::treetop_summary $peaks 0.0258 1.2] set_aside 0 \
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

test datasheet-series-5 {the worst capacitance error is the greater in either order} -body {
    set first [dict get $data figures]
    set second $first
    dict set second capacitance worst [dict create cgg {pct 7.0} cgd {pct 3.0} cgs {pct 2.0} cdb {pct 1.0} csb {pct 1.0}]
    lmap figuresSet [list $first $second] {
        set rows [lacet::datasheet::parameter_rows [dict set data figures $figuresSet]]
        lindex [lsearch -inline -index 0 $rows "worst capacitance error"] 1
    }
} -result {{7.0 % (target 5 %)} {7.0 % (target 5 %)}}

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
} -result {1620 1404}

test datasheet-render-2 {a truncated datasheet fails the check} -body {
    set text [lacet::read_text [file join $scratch nfet_01v8.svg]]
    set path [file join $scratch truncated.svg]
    lacet::write_atomic $path [string range $text 0 [expr {[string length $text] / 2}]]
    lacet::datasheet::check $path
} -returnCodes error -match glob -result {*truncated.svg: xml: does not parse: *}

test datasheet-render-3 {a missing datasheet fails the check} -body {
    lacet::datasheet::check [file join $scratch none.svg]
} -returnCodes error -match glob -result {*none.svg: xml: does not parse: *}

test datasheet-verdict-1 {a DEVICE that misses says so in the title block with its error and limit} -body {
    set missing [lacet::datasheet::assemble $device [bench_figures $classified 14.61] $classified [string repeat ab 32]]
    set text [lacet::datasheet::render nfet_01v8 [list $missing $data]]
    list [regexp -inline {L = 0.15 um MISSES: [^<]*} $text] [regexp -all {class="verdict" fill="#1e7b34"} $text]
} -result {{{L = 0.15 um MISSES: held-out worst error 14.61 % over the 10 % limit}} 1}

test datasheet-flavour-1 {a flavour outside the datasheet group fails} -body {
    lacet::datasheet::devices nokit
} -returnCodes error -result {datasheet: nokit: not a flavour of the datasheet group (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, nfet_g5v0d10v5)}

file delete -force $scratch
cleanupTests
