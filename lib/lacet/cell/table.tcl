# NLDM table interpolation and refinement

namespace eval ::lacet::table {
    variable limit 3
}

# Check an axis and return it as doubles
proc ::lacet::table::check_axis {name axis} {
    if {[catch {llength $axis} count]} {
        ::lacet::fail table $name "is not a list"
    }
    if {$count == 0} {
        ::lacet::fail table $name "is empty"
    }
    set result {}
    set position 0
    foreach value $axis {
        set value [::lacet::number table "$name entry $position" $value]
        if {$position > 0 && $value <= [lindex $result end]} {
            ::lacet::fail table $name \
                "is not strictly increasing at entry $position ($value after [lindex $result end])"
        }
        lappend result $value
        incr position
    }
    return $result
}

# Check the value rows against the axes
proc ::lacet::table::check_values {index1 index2 values} {
    set rows [llength $index1]
    set columns [llength $index2]
    if {[catch {llength $values} count]} {
        ::lacet::fail table values "is not a list"
    }
    if {$count != $rows} {
        ::lacet::fail table values "has $count rows but index_1 has $rows entries"
    }
    set result {}
    set row 0
    foreach line $values {
        if {[catch {llength $line} count]} {
            ::lacet::fail table "values row $row" "is not a list"
        }
        if {$count != $columns} {
            ::lacet::fail table "values row $row" "has $count columns but index_2 has $columns entries"
        }
        set checked {}
        set column 0
        foreach value $line {
            lappend checked [::lacet::number table "values row $row column $column" $value]
            incr column
        }
        lappend result $checked
        incr row
    }
    return $result
}

proc ::lacet::table::check_probe {probe position} {
    set item "probe $position"
    if {[catch {dict size $probe}]} {
        ::lacet::fail table $item "is not a dict"
    }
    foreach key {kind x y} {
        if {![dict exists $probe $key]} {
            ::lacet::fail table $item "has no $key"
        }
    }
    set kind [dict get $probe kind]
    if {$kind ni {centre slew_edge load_edge}} {
        ::lacet::fail table $item "has unknown kind '$kind'"
    }
    set x [::lacet::number table "$item x" [dict get $probe x]]
    set y [::lacet::number table "$item y" [dict get $probe y]]
    return [list $kind $x $y]
}

# Find the interval and the fraction along it
proc ::lacet::table::locate {axis value} {
    set last [expr {[llength $axis] - 2}]
    if {$last < 0} {
        return {0 0.0}
    }
    for {set k 0} {$k < $last} {incr k} {
        if {$value < [lindex $axis $k+1]} {
            break
        }
    }
    set low [lindex $axis $k]
    set high [lindex $axis $k+1]
    return [list $k [expr {($value - $low) / ($high - $low)}]]
}

# Interpolate checked data
proc ::lacet::table::bilinear {index1 index2 values x y} {
    lassign [locate $index1 $x] i dx
    lassign [locate $index2 $y] j dy
    set i1 [expr {[llength $index1] > 1 ? $i + 1 : $i}]
    set j1 [expr {[llength $index2] > 1 ? $j + 1 : $j}]
    set v00 [lindex $values $i $j]
    set v10 [lindex $values $i1 $j]
    set v01 [lindex $values $i $j1]
    set v11 [lindex $values $i1 $j1]
    return [expr {(1.0 - $dx) * (1.0 - $dy) * $v00 + $dx * (1.0 - $dy) * $v10
                  + $dx * $dy * $v11 + (1.0 - $dx) * $dy * $v01}]
}

# Interpolate as OpenSTA does, extrapolating from the end intervals
proc ::lacet::table::interpolate {index1 index2 values x y} {
    set index1 [check_axis index_1 $index1]
    set index2 [check_axis index_2 $index2]
    set values [check_values $index1 $index2 $values]
    set x [::lacet::number table x $x]
    set y [::lacet::number table y $y]
    return [bilinear $index1 $index2 $values $x $y]
}

# List cell centres and edge midpoints
proc ::lacet::table::probes {index1 index2} {
    set index1 [check_axis index_1 $index1]
    set index2 [check_axis index_2 $index2]
    set rows [llength $index1]
    set columns [llength $index2]
    set result {}

    # Add cell centres
    for {set i 0} {$i < $rows - 1} {incr i} {
        set x [midpoint [lindex $index1 $i] [lindex $index1 $i+1]]
        for {set j 0} {$j < $columns - 1} {incr j} {
            set y [midpoint [lindex $index2 $j] [lindex $index2 $j+1]]
            lappend result [dict create kind centre x $x y $y i $i j $j]
        }
    }

    # Add slew edge midpoints
    for {set i 0} {$i < $rows - 1} {incr i} {
        set x [midpoint [lindex $index1 $i] [lindex $index1 $i+1]]
        for {set j 0} {$j < $columns} {incr j} {
            lappend result [dict create kind slew_edge x $x y [lindex $index2 $j] i $i j $j]
        }
    }

    # Add load edge midpoints
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns - 1} {incr j} {
            set y [midpoint [lindex $index2 $j] [lindex $index2 $j+1]]
            lappend result [dict create kind load_edge x [lindex $index1 $i] y $y i $i j $j]
        }
    }
    return $result
}

# Compare simulated probes with the interpolation
proc ::lacet::table::judge {index1 index2 values probes simulated {rel 0.025} {abs 0.001}} {
    set index1 [check_axis index_1 $index1]
    set index2 [check_axis index_2 $index2]
    set values [check_values $index1 $index2 $values]
    set rel [::lacet::number table rel $rel]
    set abs [::lacet::number table abs $abs]
    if {$rel < 0.0} {
        ::lacet::fail table rel "must not be negative, not $rel"
    }
    if {$abs <= 0.0} {
        ::lacet::fail table abs "must be positive, not $abs"
    }
    if {[catch {llength $probes} count]} {
        ::lacet::fail table probes "is not a list"
    }
    if {[catch {llength $simulated} simulatedCount]} {
        ::lacet::fail table simulated "is not a list"
    }
    if {$simulatedCount != $count} {
        ::lacet::fail table simulated "has $simulatedCount entries for $count probes"
    }

    set result {}
    set position 0
    foreach probe $probes value $simulated {
        lassign [check_probe $probe $position] kind x y
        set value [::lacet::number table "simulated entry $position" $value]
        set interpolated [bilinear $index1 $index2 $values $x $y]
        set error [expr {$interpolated - $value}]
        set bound [expr {max($rel * abs($value), $abs)}]
        lappend result [dict merge $probe [dict create \
            interpolated $interpolated simulated $value error $error bound $bound \
            ratio [expr {abs($error) / $bound}] pass [expr {abs($error) <= $bound}]]]
        incr position
    }
    return $result
}

# Round an axis value for interval keys
proc ::lacet::table::round_value {value} {
    set text [format %.12f $value]
    regsub {\.?0+$} $text "" text
    return $text
}

# Halve an interval, dropping rounding noise below 1e-12
proc ::lacet::table::midpoint {low high} {
    return [expr {double([round_value [expr {($low + $high) / 2.0}]])}]
}

proc ::lacet::table::interval_key {low high} {
    return "[round_value $low] [round_value $high]"
}

# Carry bisection depths from an axis to its refinement
proc ::lacet::table::depths {indexOld indexNew depthOld} {
    return [carry_depths index [check_axis index $indexOld] [check_axis "new index" $indexNew] \
        $depthOld]
}

proc ::lacet::table::carry_depths {name old new depthOld} {
    if {[catch {dict size $depthOld}]} {
        ::lacet::fail table "$name depth" "is not a dict"
    }
    dict for {key count} $depthOld {
        if {![string is integer -strict $count] || $count < 0} {
            ::lacet::fail table "$name depth $key" "is not a bisection count: '$count'"
        }
    }

    # Check that every old point is kept
    set rounded [lmap value $new {round_value $value}]
    foreach value $old {
        if {[round_value $value] ni $rounded} {
            ::lacet::fail table $name "refined axis drops the point $value"
        }
    }
    if {[round_value [lindex $new 0]] ne [round_value [lindex $old 0]]
            || [round_value [lindex $new end]] ne [round_value [lindex $old end]]} {
        ::lacet::fail table $name "refined axis reaches outside [lindex $old 0] to [lindex $old end]"
    }

    # Count the halvings of each new interval
    set result [dict create]
    set k 0
    for {set m 0} {$m < [llength $new] - 1} {incr m} {
        set low [lindex $new $m]
        set high [lindex $new $m+1]
        if {[round_value $low] eq [round_value [lindex $old $k+1]]} {
            incr k
        }
        set oldLow [lindex $old $k]
        set oldHigh [lindex $old $k+1]
        set oldKey [interval_key $oldLow $oldHigh]
        set base [expr {[dict exists $depthOld $oldKey] ? [dict get $depthOld $oldKey] : 0}]
        set levels [expr {log(($oldHigh - $oldLow) / ($high - $low)) / log(2.0)}]
        set steps [expr {round($levels)}]
        if {abs($levels - $steps) > 1e-6} {
            ::lacet::fail table $name \
                "interval $low to $high is not a bisection piece of $oldLow to $oldHigh"
        }
        dict set result [interval_key $low $high] [expr {$base + $steps}]
    }
    return $result
}

# Check a judged probe against the grid
proc ::lacet::table::check_judged {probe position rows columns} {
    set item "judged probe $position"
    if {[catch {dict size $probe}]} {
        ::lacet::fail table $item "is not a dict"
    }
    foreach key {kind i j ratio pass} {
        if {![dict exists $probe $key]} {
            ::lacet::fail table $item "has no $key"
        }
    }
    foreach key {kind i j ratio pass} {
        set $key [dict get $probe $key]
    }
    foreach key {i j} {
        if {![string is integer -strict [set $key]]} {
            ::lacet::fail table "$item $key" "is not an integer: '[set $key]'"
        }
    }
    switch -- $kind {
        centre    { set last1 [expr {$rows - 2}]; set last2 [expr {$columns - 2}] }
        slew_edge { set last1 [expr {$rows - 2}]; set last2 [expr {$columns - 1}] }
        load_edge { set last1 [expr {$rows - 1}]; set last2 [expr {$columns - 2}] }
        default   { ::lacet::fail table $item "has unknown kind '$kind'" }
    }
    if {$i < 0 || $i > $last1 || $j < 0 || $j > $last2} {
        ::lacet::fail table $item "$kind at i $i j $j lies outside the $rows by $columns grid"
    }
    set ratio [::lacet::number table "$item ratio" $ratio]
    if {![string is boolean -strict $pass]} {
        ::lacet::fail table "$item pass" "is not 0 or 1: '$pass'"
    }
    return [list $kind $i $j $ratio [expr {!!$pass}]]
}

# Keep the larger ratio of a cell
proc ::lacet::table::raise_ratio {ratiosName cell ratio} {
    upvar 1 $ratiosName ratios
    if {![dict exists $ratios $cell] || $ratio > [dict get $ratios $cell]} {
        dict set ratios $cell $ratio
    }
}

# Record an edge midpoint against the interval it bisects and the grid cells beside it
proc ::lacet::table::note_edge {missesName ratiosName edgeMissesName interval cells ratio pass} {
    upvar 1 $missesName misses $ratiosName ratios $edgeMissesName edgeMisses
    if {!$pass} {
        dict set misses $interval 1
    }
    foreach cell $cells {
        raise_ratio ratios $cell $ratio
        if {!$pass} {
            dict set edgeMisses $cell 1
        }
    }
}

# Bisect the missed intervals of one axis
proc ::lacet::table::bisect {name axis misses depth} {
    variable limit
    set added {}
    set exhausted {}
    foreach k [lsort -integer [dict keys $misses]] {
        set low [lindex $axis $k]
        set high [lindex $axis $k+1]
        set key [interval_key $low $high]
        set count [expr {[dict exists $depth $key] ? [dict get $depth $key] : 0}]
        if {$count >= $limit} {
            lappend exhausted [dict create axis $name low $low high $high depth $count]
        } else {
            lappend added [midpoint $low $high]
        }
    }
    set refined [lsort -real [concat $axis $added]]
    return [list $refined $added $exhausted [carry_depths $name $axis $refined $depth]]
}

# Choose the intervals to bisect from judged probes
proc ::lacet::table::plan {index1 index2 judged depth} {
    set index1 [check_axis index_1 $index1]
    set index2 [check_axis index_2 $index2]
    set rows [llength $index1]
    set columns [llength $index2]

    # Read the depth of both axes
    if {[catch {dict size $depth}]} {
        ::lacet::fail table depth "is not a dict"
    }
    dict for {key -} $depth {
        if {$key ni {index_1 index_2}} {
            ::lacet::fail table depth "has unknown axis '$key'"
        }
    }
    set depth1 [expr {[dict exists $depth index_1] ? [dict get $depth index_1] : {}}]
    set depth2 [expr {[dict exists $depth index_2] ? [dict get $depth index_2] : {}}]

    # Collect misses and edge ratios per cell
    if {[catch {llength $judged}]} {
        ::lacet::fail table judged "is not a list"
    }
    set slewMisses [dict create]
    set loadMisses [dict create]
    set slewRatios [dict create]
    set loadRatios [dict create]
    set centreMisses [dict create]
    set edgeMisses [dict create]
    set position 0
    foreach probe $judged {
        lassign [check_judged $probe $position $rows $columns] kind i j ratio pass
        switch -- $kind {
            centre {
                if {!$pass} {
                    dict set centreMisses [list $i $j] 1
                }
            }
            slew_edge {
                set cells [lmap column [list [expr {$j - 1}] $j] {
                    if {$column < 0 || $column > $columns - 2} continue
                    list $i $column
                }]
                note_edge slewMisses slewRatios edgeMisses $i $cells $ratio $pass
            }
            load_edge {
                set cells [lmap row [list [expr {$i - 1}] $i] {
                    if {$row < 0 || $row > $rows - 2} continue
                    list $row $j
                }]
                note_edge loadMisses loadRatios edgeMisses $j $cells $ratio $pass
            }
        }
        incr position
    }

    # Split centre-only misses by the worse edge axis
    foreach cell [dict keys $centreMisses] {
        if {[dict exists $edgeMisses $cell]} continue
        lassign $cell i j
        set slew [expr {[dict exists $slewRatios $cell] ? [dict get $slewRatios $cell] : 0.0}]
        set load [expr {[dict exists $loadRatios $cell] ? [dict get $loadRatios $cell] : 0.0}]
        set tie [expr {abs($slew - $load) <= 1e-9 * max($slew, $load)}]
        if {$tie || $slew > $load} {
            dict set slewMisses $i 1
        }
        if {$tie || $load > $slew} {
            dict set loadMisses $j 1
        }
    }

    # Bisect both axes
    lassign [bisect index_1 $index1 $slewMisses $depth1] refined1 added1 exhausted1 newDepth1
    lassign [bisect index_2 $index2 $loadMisses $depth2] refined2 added2 exhausted2 newDepth2
    return [dict create index_1 $refined1 index_2 $refined2 added_1 $added1 added_2 $added2 \
        exhausted [concat $exhausted1 $exhausted2] \
        depth [dict create index_1 $newDepth1 index_2 $newDepth2]]
}

# Pick the entry with the largest value of a key
proc ::lacet::table::worst {items key} {
    if {[catch {llength $items} count]} {
        ::lacet::fail table items "is not a list"
    }
    if {$count == 0} {
        ::lacet::fail table items "holds no entry to pick the worst $key from"
    }
    set position 0
    foreach item $items {
        if {[catch {dict exists $item $key} found] || !$found} {
            ::lacet::fail table "entry $position" "has no $key"
        }
        set value [::lacet::number table "entry $position $key" [dict get $item $key]]
        if {$position == 0 || $value > $largest} {
            set largest $value
            set result $item
        }
        incr position
    }
    return $result
}

# Judge cell centres against the full bound
proc ::lacet::table::unseen {index1 index2 values centres simulated {rel 0.05} {abs 0.002}} {
    if {[catch {llength $centres} count]} {
        ::lacet::fail table centres "is not a list"
    }
    if {$count == 0} {
        ::lacet::fail table centres "holds no cell centre, so nothing was judged"
    }
    set position 0
    foreach probe $centres {
        lassign [check_probe $probe $position] kind
        if {$kind ne "centre"} {
            ::lacet::fail table "probe $position" "is a $kind probe, not a cell centre"
        }
        incr position
    }
    set judged [judge $index1 $index2 $values $centres $simulated $rel $abs]
    set worst [worst $judged ratio]
    set ratio [dict get $worst ratio]
    return [dict create worst_ratio $ratio worst_error [dict get $worst error] \
        at [list [dict get $worst x] [dict get $worst y]] count $count pass [expr {$ratio <= 1.0}]]
}
