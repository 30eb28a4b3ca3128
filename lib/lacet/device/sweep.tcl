# Device sweeps

namespace eval ::lacet::sweep {
    variable columns {curve kind step index vg vd vs id is}
    variable kinds {transfer_linear transfer_saturation output_forward output_reverse}
    variable sources {0 0.2 0.4 0.6 0.8}
    variable gates {0.6 0.9 1.2 1.5 1.8}
    variable linearDrain 0.05
    variable nominal 1.8
    variable transferPoints 91
    variable outputPoints 90
    # constant-current threshold per square, in amperes
    variable threshold 100e-9
    variable agreement 0.01
    variable results {vg vd vs ivd ivs}
}

# Plan the curves of a device in the n-channel convention
proc ::lacet::sweep::plan {device} {
    variable sources
    variable gates
    variable linearDrain
    variable nominal
    variable transferPoints
    variable outputPoints
    set vdd [dict get $device vdd]
    set scale [expr {$vdd / $nominal}]
    set increment [expr {$vdd / 90.0}]
    set curves {}

    # Step V_S on the transfer curves and V_G on the output curves
    foreach vs $sources {
        set vs [expr {$vs * $scale}]
        lappend curves [list transfer_linear $vs $transferPoints \
            0 $increment [expr {$vs + $linearDrain * $scale}] 0 $vs 0]
    }
    foreach vs $sources {
        set vs [expr {$vs * $scale}]
        lappend curves [list transfer_saturation $vs $transferPoints \
            0 $increment $vdd 0 $vs 0]
    }
    foreach vg $gates {
        set vg [expr {$vg * $scale}]
        lappend curves [list output_forward $vg $outputPoints \
            $vg 0 $increment $increment 0 0]
    }
    foreach vg $gates {
        set vg [expr {$vg * $scale}]
        lappend curves [list output_reverse $vg $outputPoints \
            $vg 0 0 0 $increment $increment]
    }

    set result {}
    set curve 0
    foreach entry $curves {
        lassign $entry kind step count gateStart gateStep drainStart drainStep sourceStart sourceStep
        lappend result [dict create curve $curve kind $kind step $step count $count \
            gate [list $gateStart $gateStep] drain [list $drainStart $drainStep] \
            source [list $sourceStart $sourceStep]]
        incr curve
    }
    return $result
}

proc ::lacet::sweep::sign {device} {
    switch -- [dict get $device type] {
        n { return 1 }
        p { return -1 }
        default { ::lacet::fail device [dict get $device name] "type must be n or p" }
    }
}

proc ::lacet::sweep::count {plan} {
    set total 0
    foreach curve $plan {
        incr total [dict get $curve count]
    }
    return $total
}

# Fill the sweep template for one device
# Template fields of the bias loop of a device's plan
proc ::lacet::sweep::loop_fields {device} {
    set plan [plan $device]
    set vectors [dict create COUNTS {} GATE_START {} GATE_STEP {} \
        DRAIN_START {} DRAIN_STEP {} SOURCE_START {} SOURCE_STEP {}]
    foreach curve $plan {
        dict lappend vectors COUNTS [dict get $curve count]
        foreach node {gate drain source} {
            lassign [dict get $curve $node] start step
            dict lappend vectors [string toupper $node]_START [expr {double($start)}]
            dict lappend vectors [string toupper $node]_STEP [expr {double($step)}]
        }
    }
    set fields [dict create SIGN [sign $device] CURVES [llength $plan]]
    dict for {key values} $vectors {
        dict set fields $key [join $values " "]
    }
    return $fields
}

# Result names that a deck of a device's plan prints
proc ::lacet::sweep::expected {device} {
    variable results
    return [::lacet::point_keys [count [plan $device]] $results]
}

proc ::lacet::sweep::deck {device} {
    set substitutions [dict merge [loop_fields $device] [dict create MODELS [::lacet::kit::model_lines] \
        TEMP [dict get $device temp] FLAVOUR [dict get $device flavour] \
        W [dict get $device w] L [dict get $device l]]]
    set name [dict get $device name]
    return [dict create name $name expect [expected $device] \
        text [::lacet::runner::deck sweep.sp "sweep $name" $substitutions [::lacet::kit::model_files]]]
}

# A bias printed by a deck, in the n-channel convention, which must be the
# one planned for its point
proc ::lacet::sweep::planned_bias {device log values n key planned} {
    set value [expr {[sign $device] * [dict get $values ${key}_$n] + 0.0}]
    if {abs($value - $planned) > 1e-9 * max(1.0, abs($planned))} {
        ::lacet::fail $log "[dict get $device name] point $n $key" "simulated at $value V, planned $planned V"
    }
    return $value
}

# Turn the results of one deck into points in the n-channel convention
proc ::lacet::sweep::points {device log values} {
    set sign [sign $device]
    set points {}
    set n 0
    foreach curve [plan $device] {
        for {set index 0} {$index < [dict get $curve count]} {incr index} {
            set point [list [dict get $curve curve] [dict get $curve kind] [dict get $curve step] $index]

            # Check each bias against the plan, so a template fault cannot pass
            foreach node {gate drain source} key {vg vd vs} {
                lassign [dict get $curve $node] start step
                lappend point [planned_bias $device $log $values $n $key [expr {$start + $index * $step}]]
            }

            # Give the drain current inward and the source current outward
            lappend point [expr {-$sign * [dict get $values ivd_$n] + 0.0}] \
                [expr {$sign * [dict get $values ivs_$n] + 0.0}]
            lappend points $point
            incr n
        }
    }
    return $points
}

# Run the decks of a list of devices and give name -> {hash seconds points}
proc ::lacet::sweep::run {devices} {
    set decks [lmap device $devices {deck $device}]
    set results [::lacet::runner::run $decks]
    set sweeps [dict create]
    foreach device $devices deck $decks {
        set name [dict get $device name]
        set hash [::lacet::runner::hash [dict get $deck text]]
        dict set sweeps $name [dict create hash $hash seconds [::lacet::runner::seconds $hash] \
            points [points $device [::lacet::runner::results_path $deck] [dict get $results $name]]]
    }
    return $sweeps
}

proc ::lacet::sweep::device_line {device} {
    set words [list "# device" [dict get $device name]]
    foreach key {flavour type l w temp vdd} {
        lappend words $key [dict get $device $key]
    }
    return [join $words " "]
}

# Text of a kit result file: a first line that names the command and the
# deck's hash, the device line, the column names, and one row a line with
# its first columns as text and the others as numbers
proc ::lacet::sweep::result_text {command hash device columns rows textColumns} {
    set lines [list "# generated by `lacet $command` from deck hash $hash" [device_line $device] [join $columns \t]]
    foreach row $rows {
        lappend lines [join [list {*}[lrange $row 0 [expr {$textColumns - 1}]] \
            {*}[lmap value [lrange $row $textColumns end] {format %.12g $value}]] \t]
    }
    return "[join $lines \n]\n"
}

# Run one kit deck a device (deckCommand DEVICE), read each deck's rows
# (rowsCommand DEVICE LOG RESULTS), write each file (formatCommand DEVICE
# HASH ROWS to pathCommand NAME) and return {device hash rows} a device
proc ::lacet::sweep::run_files {devices deckCommand rowsCommand formatCommand pathCommand} {
    set decks [lmap device $devices {{*}$deckCommand $device}]
    set results [::lacet::runner::run $decks]
    set written {}
    foreach device $devices deck $decks {
        set name [dict get $device name]
        set hash [::lacet::runner::hash [dict get $deck text]]
        set rows [{*}$rowsCommand $device [::lacet::runner::results_path $deck] [dict get $results $name]]
        ::lacet::write_if_changed [{*}$pathCommand $name] [{*}$formatCommand $device $hash $rows]
        lappend written [list $device $hash $rows]
    }
    return $written
}

proc ::lacet::sweep::format_file {device hash points} {
    variable columns
    set lines [list "# generated by `lacet build sweeps` from deck hash $hash" \
        [device_line $device] [join $columns \t]]
    foreach point $points {
        lassign $point curve kind step index vg vd vs id is
        set fields [list $curve $kind [format %.12g $step] $index]
        foreach value [list $vg $vd $vs $id $is] {
            lappend fields [format %.12g $value]
        }
        lappend lines [join $fields \t]
    }
    return "[join $lines \n]\n"
}

# Deck hash named on the first line of a generated sweep or capacitance file
proc ::lacet::sweep::deck_hash {path} {
    set first [lindex [split [::lacet::read_text $path] \n] 0]
    if {![regexp {deck hash ([0-9a-f]{64})} $first -> hash]} {
        ::lacet::fail $path "line 1" "no deck hash"
    }
    return $hash
}

proc ::lacet::sweep::path {name} {
    return [::lacet::build_dir sweeps $name.tsv]
}

proc ::lacet::sweep::build {{names {}}} {
    set started [clock milliseconds]
    set devices [::lacet::devices::select $names]
    ::lacet::progress "sweeps: [llength $devices] devices, LACET_JOBS [::lacet::jobs]"
    set sweeps [run $devices]

    # Write each sweep file and print what the filter sets aside
    set total 0.0
    foreach device $devices {
        set name [dict get $device name]
        set sweep [dict get $sweeps $name]
        set points [dict get $sweep points]
        ::lacet::write_if_changed [path $name] [format_file $device [dict get $sweep hash] $points]
        set seconds [dict get $sweep seconds]
        set total [expr {$total + $seconds}]
        ::lacet::progress "$name: [llength $points] points, ngspice [format %.1f $seconds] s"
        set byKind [dict create]
        foreach entry [set_aside [classify $device $points]] {
            lassign $entry curve kind step count
            dict lappend byKind $kind "[format %g $step]:$count"
        }
        dict for {kind counts} $byKind {
            ::lacet::progress "  set aside, $kind (step:points): [join $counts { }]"
        }
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    ::lacet::progress "sweeps: [llength $devices] decks, ngspice [format %.1f $total] s in total, wall [format %.1f $wall] s"
    return [lmap device $devices {path [dict get $device name]}]
}

# Read a sweep file without checking it against the plan
proc ::lacet::sweep::read_lines {path} {
    variable columns
    variable kinds
    set table [read_table $path $columns]
    set points {}
    foreach {item fields} [dict get $table rows] {
        lassign $fields curve kind step index
        foreach key {curve index} {
            if {![string is digit -strict [set $key]]} {
                ::lacet::fail $path "$item $key" "not a count: '[set $key]'"
            }
        }
        if {$kind ni $kinds} {
            ::lacet::fail $path "$item kind" "unknown kind '$kind'"
        }
        set point [list [scan $curve %d] $kind [::lacet::number $path "$item step" $step] \
            [scan $index %d]]
        foreach key [lrange $columns 4 end] value [lrange $fields 4 end] {
            lappend point [::lacet::number $path "$item $key" $value]
        }

        # Refuse a zero drain current, whose log residual would have no gradient
        if {[lindex $point 7] == 0} {
            ::lacet::fail $path "$item id" "a drain current of zero, which no swept point carries"
        }
        lappend points $point
    }
    return [dict create device [dict get $table device] points $points]
}

# Read a generated table file: its '# device' line, its header of columns
# and its rows, each given as {item fields}
proc ::lacet::sweep::read_table {path columns} {
    set device {}
    set header 0
    set rows {}
    set number 0
    foreach line [split [string trimright [::lacet::read_text $path] \n] \n] {
        incr number
        set item "line $number"
        if {[string index $line 0] eq "#"} {
            if {[regexp {^# device\M} $line]} {
                set device [read_device $path $item $line]
            }
            continue
        }
        if {!$header} {
            if {$line ne [join $columns \t]} {
                ::lacet::fail $path $item "header differs from '[join $columns { }]'"
            }
            set header 1
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            ::lacet::fail $path $item "[llength $fields] columns, expected [llength $columns]"
        }
        lappend rows $item $fields
    }
    if {$device eq ""} {
        ::lacet::fail $path device "no '# device' line"
    }
    if {!$header} {
        ::lacet::fail $path header "no header line"
    }
    return [dict create device $device rows $rows]
}

proc ::lacet::sweep::read_device {path item line} {
    set words [lrange [split $line " "] 2 end]
    if {[llength $words] != 13} {
        ::lacet::fail $path $item "device line must name the device and six values"
    }
    set words [lassign $words name]
    set device [dict create name $name]
    foreach {key value} $words expected {flavour type l w temp vdd} {
        if {$key ne $expected} {
            ::lacet::fail $path $item "device line has '$key' where '$expected' belongs"
        }
        dict set device $key $value
    }
    foreach key {l w temp vdd} {
        ::lacet::number $path "$item $key" [dict get $device $key]
    }
    if {[dict get $device type] ni {n p}} {
        ::lacet::fail $path "$item type" "must be n or p"
    }
    set parsed [::lacet::devices::parse $name]
    foreach key {flavour l w temp} {
        if {[dict get $parsed $key] != [dict get $device $key]} {
            ::lacet::fail $path "$item $key" "differs from the device name $name"
        }
    }
    return $device
}

# Read a sweep file and check every planned curve is whole
proc ::lacet::sweep::read {path} {
    set sweep [read_lines $path]
    set device [dict get $sweep device]
    set points [dict get $sweep points]
    set plan [plan $device]
    set next 0
    foreach curve $plan {
        set id [dict get $curve curve]
        set item "curve $id ([dict get $curve kind])"
        set count 0
        while {$next < [llength $points] && [lindex $points $next 0] == $id} {
            set point [lindex $points $next]
            if {[lindex $point 1] ne [dict get $curve kind]} {
                ::lacet::fail $path "$item point $count" "kind [lindex $point 1], planned [dict get $curve kind]"
            }
            if {abs([lindex $point 2] - [dict get $curve step]) > 1e-9} {
                ::lacet::fail $path "$item point $count" "step [lindex $point 2], planned [dict get $curve step]"
            }
            if {[lindex $point 3] != $count} {
                ::lacet::fail $path "$item point $count" "index [lindex $point 3] out of order"
            }
            incr count
            incr next
        }
        if {$count != [dict get $curve count]} {
            ::lacet::fail $path $item "$count points, planned [dict get $curve count]; `lacet build sweeps` writes the file again"
        }
    }
    if {$next < [llength $points]} {
        ::lacet::fail $path "curve [lindex $points $next 0]" "not in the plan of [llength $plan] curves"
    }
    return $sweep
}

# Constant-current threshold of a device
proc ::lacet::sweep::threshold {device} {
    variable threshold
    return [expr {$threshold * [dict get $device w] / [dict get $device l]}]
}

# Mark each point above threshold, kept by the leakage filter, and held out
proc ::lacet::sweep::classify {device points} {
    variable agreement
    set limit [threshold $device]
    set result {}
    foreach point $points {
        lassign $point curve kind step index vg vd vs id is
        set above [expr {abs($id) >= $limit}]
        # Apply the agreement test below threshold only, because impact
        # ionisation parts the two currents above it on the 5 V device
        set agree [expr {abs($id - $is) <= $agreement * max(abs($id), abs($is))}]
        lappend result [dict create curve $curve kind $kind step $step index $index \
            vg $vg vd $vd vs $vs id $id is $is \
            above $above kept [expr {$above || $agree}] held [expr {$index % 3 == 2}]]
    }
    return $result
}

# Count the points set aside by the filter in each curve
proc ::lacet::sweep::set_aside {classified} {
    set counts [dict create]
    foreach point $classified {
        set key [list [dict get $point curve] [dict get $point kind] [dict get $point step]]
        if {![dict exists $counts $key]} {
            dict set counts $key 0
        }
        if {![dict get $point kept]} {
            dict incr counts $key
        }
    }
    set result {}
    dict for {key count} $counts {
        lappend result [list {*}$key $count]
    }
    return $result
}
