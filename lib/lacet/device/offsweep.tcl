# Off-sweep points

namespace eval ::lacet::offsweep {
    variable count 200
    variable seed 16
    # Knuth's MMIX generator, state = (multiplier state + increment) mod 2^64,
    # in Tcl's own integers, so every machine draws the same biases
    variable multiplier 6364136223846793005
    variable increment 1442695040888963407
    variable modulus 18446744073709551616
    # the top 53 bits of a state fill a double's mantissa exactly
    variable mantissa 53
    variable columns {index vg vd vs id is}
    variable results {vg vd vs ivd ivs}
}

proc ::lacet::offsweep::next {state} {
    variable multiplier
    variable increment
    variable modulus
    return [expr {($multiplier * $state + $increment) % $modulus}]
}

# Fraction in [0, 1) from the top bits of a state
proc ::lacet::offsweep::fraction {state} {
    variable mantissa
    return [expr {double($state >> (64 - $mantissa)) / double(1 << $mantissa)}]
}

# Draw fractions from the seed, three a point
proc ::lacet::offsweep::draw {} {
    variable count
    variable seed
    set state $seed
    set fractions {}
    for {set k 0} {$k < 3 * $count} {incr k} {
        set state [next $state]
        lappend fractions [fraction $state]
    }
    return $fractions
}

# Fail for a bias outside the box from 0 to VDD
proc ::lacet::offsweep::inside {source item vdd bias} {
    foreach key {vg vd vs} value $bias {
        if {!($value >= 0.0 && $value <= $vdd)} {
            ::lacet::fail $source "$item $key" "$value V lies outside the box from 0 to $vdd V"
        }
    }
}

# Biases of a device in the n-channel convention, each {vg vd vs}
proc ::lacet::offsweep::plan {device} {
    set vdd [dict get $device vdd]
    set plan {}
    foreach {gate drain source} [draw] {
        set bias [list [expr {$gate * $vdd}] [expr {$drain * $vdd}] [expr {$source * $vdd}]]
        inside [dict get $device name] "point [llength $plan]" $vdd $bias
        lappend plan $bias
    }
    return $plan
}

proc ::lacet::offsweep::expected {device} {
    variable results
    return [::lacet::point_keys [llength [plan $device]] $results]
}

proc ::lacet::offsweep::deck {device} {
    set plan [plan $device]
    set fields [dict create MODELS [::lacet::kit::model_lines] TEMP [dict get $device temp] \
        FLAVOUR [dict get $device flavour] W [dict get $device w] L [dict get $device l] \
        SIGN [::lacet::sweep::sign $device] POINTS [llength $plan]]
    foreach key {GATES DRAINS SOURCES} index {0 1 2} {
        dict set fields $key [join [lmap bias $plan {format %.17g [lindex $bias $index]}] " "]
    }
    set name [dict get $device name]
    return [dict create name $name expect [expected $device] \
        text [::lacet::runner::deck offsweep.sp "offsweep $name" $fields [::lacet::kit::model_files]]]
}

# Turn the results of one deck into rows {index vg vd vs id is}
proc ::lacet::offsweep::points {device log values} {
    set sign [::lacet::sweep::sign $device]
    set rows {}
    foreach bias [plan $device] {
        set n [llength $rows]
        set row [list $n]
        foreach key {vg vd vs} planned $bias {
            lappend row [::lacet::sweep::planned_bias $device $log $values $n $key $planned]
        }

        # Give the drain current inward and the source current outward
        lappend row [expr {-$sign * [dict get $values ivd_$n] + 0.0}] \
            [expr {$sign * [dict get $values ivs_$n] + 0.0}]
        lappend rows $row
    }
    return $rows
}

proc ::lacet::offsweep::path {name} {
    return [::lacet::build_dir sweeps $name.off]
}

proc ::lacet::offsweep::format_file {device hash rows} {
    variable columns
    return [::lacet::sweep::result_text "build offsweep" $hash $device $columns $rows 1]
}

# Run the off-sweep decks of some devices and write each .off file
proc ::lacet::offsweep::build {{names {}}} {
    variable count
    variable seed
    set started [clock milliseconds]
    set devices [::lacet::devices::select $names]
    ::lacet::progress "off-sweep points: [llength $devices] devices, $count biases each from seed $seed, LACET_JOBS [::lacet::jobs]"

    # Write each file and print what the filter sets aside
    set total 0.0
    foreach entry [::lacet::sweep::run_files $devices ::lacet::offsweep::deck ::lacet::offsweep::points \
            ::lacet::offsweep::format_file ::lacet::offsweep::path] {
        lassign $entry device hash rows
        set seconds [::lacet::runner::seconds $hash]
        set total [expr {$total + $seconds}]
        set above 0
        set aside 0
        foreach point [classify $device $rows] {
            incr above [dict get $point above]
            incr aside [expr {![dict get $point kept]}]
        }
        ::lacet::progress "[dict get $device name]: [llength $rows] points, $above above threshold, $aside set aside below it, ngspice [format %.1f $seconds] s"
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    ::lacet::progress "off-sweep points: [llength $devices] decks, ngspice [format %.1f $total] s in total, wall [format %.1f $wall] s"
    return [lmap device $devices {path [dict get $device name]}]
}

# Read an .off file and check every bias against the draw
proc ::lacet::offsweep::read {path} {
    variable columns
    set table [::lacet::sweep::read_table $path $columns]
    set device [dict get $table device]
    set vdd [dict get $device vdd]
    set plan [plan $device]
    set rows [dict get $table rows]
    if {[llength $rows] / 2 != [llength $plan]} {
        ::lacet::fail $path points "[expr {[llength $rows] / 2}] points, drawn [llength $plan];\
`lacet build offsweep` writes the file again"
    }
    set points {}
    foreach {item fields} $rows planned $plan {
        set index [lindex $fields 0]
        if {![string is digit -strict $index] || [scan $index %d] != [llength $points]} {
            ::lacet::fail $path "$item index" "'$index' where point [llength $points] belongs"
        }
        set row [list [scan $index %d]]
        foreach key [lrange $columns 1 end] value [lrange $fields 1 end] {
            lappend row [::lacet::number $path "$item $key" $value]
        }
        set bias [lrange $row 1 3]
        inside $path $item $vdd $bias
        foreach key {vg vd vs} value $bias drawn $planned {
            if {abs($value - $drawn) > 1e-9 * max(1.0, abs($drawn))} {
                ::lacet::fail $path "$item $key" "$value V, drawn $drawn V"
            }
        }

        # Refuse a zero drain current, whose log error has no value
        if {[lindex $row 4] == 0} {
            ::lacet::fail $path "$item id" "a drain current of zero"
        }
        lappend points $row
    }
    return [dict create device $device points $points]
}

# Mark each point above threshold and kept, by the sweeps' own filter
proc ::lacet::offsweep::classify {device points} {
    return [::lacet::sweep::classify $device [lmap point $points {list {} offsweep {} {*}$point}]]
}

# Worst and median errors of a fitted set at the off-sweep points, taken
# like the held-out figures
proc ::lacet::offsweep::judge {device values points} {
    set judged {}
    set aside 0
    foreach point [classify $device $points] {
        if {![dict get $point kept]} {
            incr aside
            continue
        }
        lappend judged [list [dict get $point vg] [dict get $point vd] [dict get $point vs] \
            [dict get $point id] [dict get $point above] "point [dict get $point index]"]
    }
    set above [llength [lsearch -all -exact -index 4 $judged 1]]
    if {$above == 0 || $above == [llength $judged]} {
        set side [expr {$above ? "below" : "above"}]
        ::lacet::fail [dict get $device name] offsweep "no kept point $side threshold, so its figure has no value"
    }
    return [dict merge [::lacet::figures::held_out $values $judged] [dict create set_aside $aside]]
}
