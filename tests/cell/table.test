package require tcltest 2
namespace import ::tcltest::*
package require lacet

# Compare numbers within 1e-9 and other words exactly
proc near {expected actual} {
    if {[string is double -strict $expected]} {
        return [expr {[string is double -strict $actual]
                      && abs($expected - $actual) <= 1e-9 * max(1.0, abs($expected))}]
    }
    if {[llength $expected] < 2} {
        return [expr {$expected eq $actual}]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![near $e $a]} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Pick keys from a list of dicts
proc pick {items args} {
    lmap item $items {
        lmap key $args {dict get $item $key}
    }
}

# Grid of v = x*y + x^2 + 3y at x {1 2 4}, y {1 3 7}
set index1 {1 2 4}
set index2 {1 3 7}
set values {{5 13 29} {9 19 39} {23 37 65}}

# Build judged probes on a flat table of 1 ns
# Each miss entry "kind i j" offsets that probe's simulated value by the given ns.
proc judged_flat {index1 index2 offsets} {
    set values [lmap x $index1 {lmap y $index2 {expr {1.0}}}]
    set probes [lacet::table::probes $index1 $index2]
    set simulated [lmap probe $probes {
        set key [list [dict get $probe kind] [dict get $probe i] [dict get $probe j]]
        expr {1.0 - ([dict exists $offsets $key] ? [dict get $offsets $key] : 0.0)}
    }]
    return [lacet::table::judge $index1 $index2 $values $probes $simulated]
}

puts "interpolate"

# Off grid in both axes, last interval of each axis:
# x 3.5 in [2,4] gives dx 0.75, y 4 in [3,7] gives dy 0.25, so
# 0.1875*19 + 0.5625*37 + 0.1875*65 + 0.0625*39 = 3.5625 + 20.8125 + 12.1875 + 2.4375 = 39.
# The function itself is 38.25 there, so the table is not bilinear.
test table-interpolate-1 {off grid in the last interval of both axes} -body {
    lacet::table::interpolate $index1 $index2 $values 3.5 4
} -match near -result 39.0

# First interval in both axes: x 1.5, y 2 is the mean of 5 9 19 13, so 11.5.
test table-interpolate-2 {off grid in the first interval of both axes} -body {
    lacet::table::interpolate $index1 $index2 $values 1.5 2
} -match near -result 11.5

# x 1.25 (dx 0.25, first), y 6 (dy 0.75, last):
# 0.1875*13 + 0.0625*19 + 0.1875*39 + 0.5625*29 = 2.4375 + 1.1875 + 7.3125 + 16.3125 = 27.25.
test table-interpolate-3 {first slew interval with last load interval} -body {
    lacet::table::interpolate $index1 $index2 $values 1.25 6
} -match near -result 27.25

test table-interpolate-4 {exact grid points} -body {
    set result {}
    foreach x $index1 {
        foreach y $index2 {
            lappend result [lacet::table::interpolate $index1 $index2 $values $x $y]
        }
    }
    set result
} -match near -result {5 13 29 9 19 39 23 37 65}

# x 6 at y 7: the end interval [2,4] rises 13 per unit along x, so 65 + 2*13 = 91.
# y 9 at x 4: 37 + 1.5 * (65 - 37) = 79.
# Both: dx 2, dy 1.5 gives 0.5*19 - 1*37 + 3*65 - 1.5*39 = 9.5 - 37 + 195 - 58.5 = 109.
# Below: x 0, y 0 gives dx -1, dy -0.5, so 3*5 - 1.5*9 + 0.5*19 - 1*13 = -2.
test table-interpolate-5 {extrapolation from the end intervals} -body {
    list [lacet::table::interpolate $index1 $index2 $values 6 7] \
        [lacet::table::interpolate $index1 $index2 $values 4 9] \
        [lacet::table::interpolate $index1 $index2 $values 6 9] \
        [lacet::table::interpolate $index1 $index2 $values 0 0]
} -match near -result {91 79 109 -2}

# Single slew point: row {9 19 39} at y 5 gives 29. Single load point: column {13 19 37} at x 3 gives 28.
test table-interpolate-6 {single-point axes} -body {
    list [lacet::table::interpolate {2} $index2 {{9 19 39}} 0.5 5] \
        [lacet::table::interpolate $index1 {3} {{13} {19} {37}} 3 0.2] \
        [lacet::table::interpolate {2} {3} {{19}} 8 8]
} -match near -result {29 28 19}

puts "probes"

test table-probes-1 {centres, slew edges and load edges of a 3x2 grid} -body {
    pick [lacet::table::probes {0.1 0.5 1.0} {0.01 0.05}] kind i j x y
} -match glob -result [list \
    {centre 0 0 0.3 0.03} {centre 1 0 0.75 0.03} \
    {slew_edge 0 0 0.3 0.01} {slew_edge 0 1 0.3 0.05} {slew_edge 1 0 0.75 0.01} {slew_edge 1 1 0.75 0.05} \
    {load_edge 0 0 0.1 0.03} {load_edge 1 0 0.5 0.03} {load_edge 2 0 1.0 0.03}]

test table-probes-2 {count on a 7x7 grid} -body {
    set axis {1 2 3 4 5 6 7}
    set count [dict create]
    foreach probe [lacet::table::probes $axis $axis] {
        dict incr count [dict get $probe kind]
    }
    set count
} -result {centre 36 slew_edge 42 load_edge 42}

puts "judge"

# Relative bound on 2 ns: a simulated value s = 2 / (1 + 0.025 k) misses by 0.025 k s, so the ratio is k.
test table-judge-1 {relative bound, just past and just inside} -body {
    set probes [lacet::table::probes {0 1} {0 1}]
    set probes [lrange $probes 0 0]
    set result {}
    foreach k {1.0001 0.9999} {
        set judged [lacet::table::judge {0 1} {0 1} {{2 2} {2 2}} $probes \
            [list [expr {2.0 / (1.0 + 0.025 * $k)}]]]
        lappend result [format %.6f [dict get [lindex $judged 0] ratio]] [dict get [lindex $judged 0] pass]
    }
    set result
} -result {1.000100 0 0.999900 1}

# Absolute bound on 10 ps: 0.025 of 9 ps is 0.225 ps, so the 1 ps floor governs.
test table-judge-2 {absolute bound, just past and just inside} -body {
    set probes [lrange [lacet::table::probes {0 1} {0 1}] 0 0]
    set result {}
    foreach k {1.0001 0.9999} {
        set judged [lacet::table::judge {0 1} {0 1} {{0.01 0.01} {0.01 0.01}} $probes \
            [list [expr {0.01 - 0.001 * $k}]]]
        set entry [lindex $judged 0]
        lappend result [format %.6f [dict get $entry ratio]] [dict get $entry pass] [dict get $entry bound]
    }
    set result
} -result {1.000100 0 0.001 0.999900 1 0.001}

test table-judge-3 {sign and keys of a judged probe} -body {
    set probes [lrange [lacet::table::probes $index1 $index2] 0 0]
    set entry [lindex [lacet::table::judge $index1 $index2 $values $probes {12.0}] 0]
    pick [list $entry] kind i j interpolated simulated error pass
} -match near -result {{centre 0 0 11.5 12.0 -0.5 0}}

test table-judge-4 {bounds passed in} -body {
    set probes [lrange [lacet::table::probes $index1 $index2] 0 0]
    set entry [lindex [lacet::table::judge $index1 $index2 $values $probes {12.0} 0.05 0.002] 0]
    list [dict get $entry bound] [dict get $entry pass]
} -match near -result {0.6 1}

puts "plan"

test table-plan-1 {slew edge miss bisects index_1 only} -body {
    set judged [judged_flat {0.1 0.5 1.0} {0.01 0.05} {{slew_edge 1 0} 0.05}]
    set plan [lacet::table::plan {0.1 0.5 1.0} {0.01 0.05} $judged {}]
    list [dict get $plan index_1] [dict get $plan index_2] [dict get $plan added_1] \
        [dict get $plan added_2] [dict get $plan exhausted]
} -result {{0.1 0.5 0.75 1.0} {0.01 0.05} 0.75 {} {}}

test table-plan-2 {load edge miss bisects index_2 only} -body {
    set judged [judged_flat {0.1 0.5 1.0} {0.01 0.05} {{load_edge 2 0} 0.05}]
    set plan [lacet::table::plan {0.1 0.5 1.0} {0.01 0.05} $judged {}]
    list [dict get $plan index_1] [dict get $plan index_2] [dict get $plan added_1] \
        [dict get $plan added_2]
} -result {{0.1 0.5 1.0} {0.01 0.03 0.05} {} 0.03}

# Centre misses (ratio about 1.9), its edges pass with ratios about 0.78 and 0.40.
test table-plan-3 {centre-only miss with the larger load edge error bisects index_2} -body {
    set judged [judged_flat {0.1 0.5 1.0} {0.01 0.05} \
        {{centre 0 0} 0.05 {load_edge 1 0} 0.02 {slew_edge 0 1} 0.01}]
    set plan [lacet::table::plan {0.1 0.5 1.0} {0.01 0.05} $judged {}]
    list [dict get $plan added_1] [dict get $plan added_2]
} -result {{} 0.03}

test table-plan-4 {centre-only miss with the larger slew edge error bisects index_1} -body {
    set judged [judged_flat {0.1 0.5 1.0} {0.01 0.05} \
        {{centre 0 0} 0.05 {load_edge 1 0} 0.01 {slew_edge 0 1} 0.02}]
    set plan [lacet::table::plan {0.1 0.5 1.0} {0.01 0.05} $judged {}]
    list [dict get $plan added_1] [dict get $plan added_2]
} -result {0.3 {}}

test table-plan-5 {centre-only miss with equal edge errors bisects both} -body {
    set judged [judged_flat {0.1 0.5 1.0} {0.01 0.05} \
        {{centre 1 0} 0.05 {load_edge 1 0} 0.02 {slew_edge 1 0} 0.02}]
    set plan [lacet::table::plan {0.1 0.5 1.0} {0.01 0.05} $judged {}]
    list [dict get $plan added_1] [dict get $plan added_2]
} -result {0.75 0.03}

test table-plan-6 {no miss adds nothing} -body {
    set judged [judged_flat {0.1 0.5 1.0} {0.01 0.05} {{centre 0 0} 0.02}]
    set plan [lacet::table::plan {0.1 0.5 1.0} {0.01 0.05} $judged {}]
    list [dict get $plan index_1] [dict get $plan added_1] [dict get $plan added_2] \
        [dict get $plan exhausted]
} -result {{0.1 0.5 1.0} {} {} {}}

# The lowest slew interval misses every round: three bisections, then exhausted.
test table-plan-7 {depth stops at three and reports exhausted} -body {
    set index1 {0 1}
    set index2 {0 1}
    set depth {}
    set result {}
    for {set round 1} {$round <= 4} {incr round} {
        set judged [judged_flat $index1 $index2 {{slew_edge 0 0} 0.05}]
        set plan [lacet::table::plan $index1 $index2 $judged $depth]
        set index1 [dict get $plan index_1]
        set depth [dict get $plan depth]
        lappend result $round $index1 [pick [dict get $plan exhausted] axis low high depth]
    }
    lappend result [dict get $depth index_1]
} -result [list 1 {0.0 0.5 1.0} {} 2 {0.0 0.25 0.5 1.0} {} 3 {0.0 0.125 0.25 0.5 1.0} {} \
    4 {0.0 0.125 0.25 0.5 1.0} {{index_1 0.0 0.125 3}} \
    {{0 0.125} 3 {0.125 0.25} 3 {0.25 0.5} 2 {0.5 1} 1}]

test table-plan-8 {union over a delay and a slew table} -body {
    set delay [judged_flat {0.1 0.5 1.0} {0.01 0.05 0.2} {{slew_edge 0 2} 0.05}]
    set slew [judged_flat {0.1 0.5 1.0} {0.01 0.05 0.2} {{load_edge 1 1} 0.05}]
    set plan [lacet::table::plan {0.1 0.5 1.0} {0.01 0.05 0.2} [concat $delay $slew] {}]
    list [dict get $plan index_1] [dict get $plan index_2] [dict get $plan depth]
} -result {{0.1 0.3 0.5 1.0} {0.01 0.05 0.125 0.2} {index_1 {{0.1 0.3} 1 {0.3 0.5} 1 {0.5 1} 0} index_2 {{0.01 0.05} 0 {0.05 0.125} 1 {0.125 0.2} 1}}}

# A centre miss in one table and a slew edge miss of the same cell in the other: the edge decides.
test table-plan-9 {pooled centre and edge misses of one cell} -body {
    set delay [judged_flat {0.1 0.5 1.0} {0.01 0.05} {{centre 0 0} 0.05 {load_edge 0 0} 0.02}]
    set slew [judged_flat {0.1 0.5 1.0} {0.01 0.05} {{slew_edge 0 0} 0.05}]
    set plan [lacet::table::plan {0.1 0.5 1.0} {0.01 0.05} [concat $delay $slew] {}]
    list [dict get $plan added_1] [dict get $plan added_2]
} -result {0.3 {}}

test table-depths-1 {depths carried to a refined axis} -body {
    lacet::table::depths {0 1 2} {0 0.25 0.5 1 1.5 2} {{0 1} 1}
} -result {{0 0.25} 3 {0.25 0.5} 3 {0.5 1} 2 {1 1.5} 1 {1.5 2} 1}

test table-depths-2 {interval key rounding} -body {
    list [lacet::table::interval_key 0.1 0.30000000000000004] [lacet::table::interval_key 5 10.0]
} -result {{0.1 0.3} {5 10}}

puts "worst"

test table-worst-1 {larger value last} -body {
    dict get [lacet::table::worst {{name a ratio 0.5} {name b ratio 0.9}} ratio] name
} -result b

test table-worst-2 {larger value first} -body {
    dict get [lacet::table::worst {{name b ratio 0.9} {name a ratio 0.5}} ratio] name
} -result b

test table-worst-3 {negative values} -body {
    dict get [lacet::table::worst {{name a error -3} {name b error -1}} error] name
} -result b

puts "unseen"

# Flat 1 ns table with four centres. A simulated s = 1 / (1 + 0.05 k) gives a full-bound ratio k,
# and the error is 1 - s, which is 0.0505 / 1.0505 = 0.048072 at k 1.01.
proc centres_flat {ratios} {
    set probes [lsearch -all -inline -index 1 [lacet::table::probes {0 1 2} {0 1 2}] centre]
    set simulated [lmap k $ratios {expr {1.0 / (1.0 + 0.05 * $k)}}]
    return [lacet::table::unseen {0 1 2} {0 1 2} {{1 1 1} {1 1 1} {1 1 1}} $probes $simulated]
}

test table-unseen-1 {worst ratio last} -body {
    set result [centres_flat {0.2 0.1 0.3 0.8}]
    list [format %.6f [dict get $result worst_ratio]] [dict get $result at] [dict get $result count] \
        [dict get $result pass]
} -result {0.800000 {1.5 1.5} 4 1}

test table-unseen-2 {worst ratio first} -body {
    set result [centres_flat {0.8 0.1 0.3 0.2}]
    list [format %.6f [dict get $result worst_ratio]] [dict get $result at] [dict get $result pass]
} -result {0.800000 {0.5 0.5} 1}

test table-unseen-3 {ratio 1.01 is over the bound} -body {
    set result [centres_flat {0.2 1.01 0.3 0.2}]
    list [format %.6f [dict get $result worst_ratio]] [dict get $result pass] \
        [format %.6f [dict get $result worst_error]]
} -result {1.010000 0 0.048072}

# On 10 ps the 2 ps floor governs, so s = 0.01 - 0.002 k.
test table-unseen-4 {ratio 1.01 on the absolute floor} -body {
    set probes [lrange [lacet::table::probes {0 1} {0 1}] 0 0]
    set result [lacet::table::unseen {0 1} {0 1} {{0.01 0.01} {0.01 0.01}} $probes \
        [list [expr {0.01 - 0.002 * 1.01}]]]
    list [format %.6f [dict get $result worst_ratio]] [dict get $result pass]
} -result {1.010000 0}

puts "garbled input"

test table-garbled-1 {repeated slew point} -body {
    lacet::table::interpolate {0.1 0.1 0.2} {1 2} {{1 2} {3 4} {5 6}} 0.1 1
} -returnCodes error -result {table: index_1: is not strictly increasing at entry 1 (0.1 after 0.1)}

test table-garbled-2 {decreasing load point} -body {
    lacet::table::probes {0.1 0.2} {0.05 0.01}
} -returnCodes error -result {table: index_2: is not strictly increasing at entry 1 (0.01 after 0.05)}

test table-garbled-3 {non-numeric axis entry} -body {
    lacet::table::probes {0.1 fast} {0.01}
} -returnCodes error -result {table: index_1 entry 1: not a finite number: 'fast'}

test table-garbled-4 {NaN value} -body {
    lacet::table::interpolate {1 2} {1 2} {{1 2} {NaN 4}} 1 1
} -returnCodes error -result {table: values row 1 column 0: not a finite number: 'NaN'}

test table-garbled-5 {missing row} -body {
    lacet::table::interpolate {1 2 3} {1 2} {{1 2} {3 4}} 1 1
} -returnCodes error -result {table: values: has 2 rows but index_1 has 3 entries}

test table-garbled-6 {short row} -body {
    lacet::table::interpolate {1 2} {1 2} {{1 2} {3}} 1 1
} -returnCodes error -result {table: values row 1: has 1 columns but index_2 has 2 entries}

test table-garbled-7 {simulated list of the wrong length} -body {
    set probes [lacet::table::probes {0 1} {0 1}]
    lacet::table::judge {0 1} {0 1} {{1 1} {1 1}} $probes {1 1}
} -returnCodes error -result {table: simulated: has 2 entries for 5 probes}

test table-garbled-8 {non-numeric simulated value} -body {
    set probes [lrange [lacet::table::probes {0 1} {0 1}] 0 0]
    lacet::table::judge {0 1} {0 1} {{1 1} {1 1}} $probes {timeout}
} -returnCodes error -result {table: simulated entry 0: not a finite number: 'timeout'}

test table-garbled-9 {empty axis} -body {
    lacet::table::probes {} {1 2}
} -returnCodes error -result {table: index_1: is empty}

test table-garbled-10 {judged probe outside the grid} -body {
    lacet::table::plan {0 1} {0 1} {{kind slew_edge i 1 j 0 ratio 2 pass 0}} {}
} -returnCodes error -result {table: judged probe 0: slew_edge at i 1 j 0 lies outside the 2 by 2 grid}

test table-garbled-11 {judged probe without a ratio} -body {
    lacet::table::plan {0 1} {0 1} {{kind centre i 0 j 0 pass 0}} {}
} -returnCodes error -result {table: judged probe 0: has no ratio}

test table-garbled-12 {bad depth count} -body {
    lacet::table::plan {0 1} {0 1} {} {index_1 {{0 1} many}}
} -returnCodes error -result {table: index_1 depth 0 1: is not a bisection count: 'many'}

test table-garbled-13 {refined axis that drops a point} -body {
    lacet::table::depths {0 1 2} {0 0.5 2} {}
} -returnCodes error -result {table: index: refined axis drops the point 1.0}

test table-garbled-14 {refined point that is not a bisection} -body {
    lacet::table::depths {0 1} {0 0.3 1} {}
} -returnCodes error -result {table: index: interval 0.0 to 0.3 is not a bisection piece of 0.0 to 1.0}

test table-garbled-15 {unseen with no centres} -body {
    lacet::table::unseen {0 1} {0 1} {{1 1} {1 1}} {} {}
} -returnCodes error -result {table: centres: holds no cell centre, so nothing was judged}

test table-garbled-16 {unseen given an edge probe} -body {
    set probes [lrange [lacet::table::probes {0 1} {0 1}] 1 1]
    lacet::table::unseen {0 1} {0 1} {{1 1} {1 1}} $probes {1}
} -returnCodes error -result {table: probe 0: is a slew_edge probe, not a cell centre}

test table-garbled-17 {worst entry without the key} -body {
    lacet::table::worst {{ratio 1} {error 2}} ratio
} -returnCodes error -result {table: entry 1: has no ratio}

test table-garbled-18 {worst of nothing} -body {
    lacet::table::worst {} ratio
} -returnCodes error -result {table: items: holds no entry to pick the worst ratio from}

test table-garbled-19 {non-numeric interpolation point} -body {
    lacet::table::interpolate {1 2} {1 2} {{1 2} {3 4}} 1 Inf
} -returnCodes error -result {table: y: not a finite number: 'Inf'}

test table-garbled-20 {probe with unknown kind} -body {
    lacet::table::judge {0 1} {0 1} {{1 1} {1 1}} {{kind corner x 0 y 0}} {1}
} -returnCodes error -result {table: probe 0: has unknown kind 'corner'}

puts "grid limits"

# Slew edge column limit

test table-grid-1 {a slew edge probe just past the last column fails} -body {
    lacet::table::plan {0 1} {0 1 2} {{kind slew_edge i 0 j 3 ratio 2 pass 0}} {}
} -returnCodes error -result {table: judged probe 0: slew_edge at i 0 j 3 lies outside the 2 by 3 grid}

test table-grid-2 {a slew edge miss on the last column bisects index_1} -body {
    set plan [lacet::table::plan {0 1} {0 1 2} {{kind slew_edge i 0 j 2 ratio 2 pass 0}} {}]
    list [dict get $plan index_1] [dict get $plan index_2]
} -result {{0.0 0.5 1.0} {0.0 1.0 2.0}}

cleanupTests
