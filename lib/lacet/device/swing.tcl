# Charge swings of a switching gate

namespace eval ::lacet::swing {
    # each path moves one terminal (0 gate, 1 drain) from a start to an end
    # bias {vg vd vs}, given as fractions of VDD
    variable paths {
        gate_zero {0 {0 0 0} {1 0 0}}
        gate_vdd  {0 {0 1 0} {1 1 0}}
        drain_off {1 {0 0 0} {0 1 0}}
    }
    variable columns {kind index vg vd vs capacitance}
    # Points along each path, both ends included. Against 2561 points on the
    # 15 devices, 41 points leave every gate swing within 0.02 %. The drain
    # swing of an off device holds a peak of C_dd a few phi_t wide at
    # V_DS = 0 (4.4 fF against 0.3 fF at VDD on nfet_01v8_lvt_l4_w1_t27),
    # so 41 points leave it within 5.4 %, 321 within 0.093 % and 641 within
    # 0.022 %, and the drain path takes 641.
    variable points {gate_zero 41 gate_vdd 41 drain_off 641}
    # Start each path 1 uV past its start bias, because at exactly V_DS = 0
    # the kit's off-state C_dd drops, by 11 % on nfet_01v8_l0p15_w1_t27 and
    # by 35 % on nfet_g5v0d10v5_l0p5_w1_t27, a value at one point that no
    # ramp passes through. The sliver left out is a few ppm of a swing.
    variable offset 1e-6
    # legs of the switching path, by sweep kind
    variable legs {transfer_saturation output_forward}
}

proc ::lacet::swing::kinds {} {
    variable paths
    return [dict keys $paths]
}

# Terminal that a path moves, 0 for the gate and 1 for the drain
proc ::lacet::swing::terminal {kind} {
    variable paths
    return [lindex [dict get $paths $kind] 0]
}

# End biases of a path in volts, each {vg vd vs}
proc ::lacet::swing::ends {device kind} {
    variable paths
    set vdd [dict get $device vdd]
    lassign [dict get $paths $kind] terminal start end
    return [lmap bias [list $start $end] {
        lmap fraction $bias {expr {$fraction * $vdd}}
    }]
}

# First bias and step of each path in volts, each {kind count start step}
# with start and step as {vg vd vs}
proc ::lacet::swing::segments {device} {
    variable points
    variable offset
    return [lmap kind [kinds] {
        set terminal [terminal $kind]
        set count [dict get $points $kind]
        lassign [ends $device $kind] start end
        lset start $terminal [expr {[lindex $start $terminal] + $offset}]
        list $kind $count $start [lmap low $start high $end {expr {($high - $low) / ($count - 1)}}]
    }]
}

# Points of a device in the n-channel convention, each {kind index vg vd vs}
proc ::lacet::swing::plan {device} {
    set plan {}
    foreach segment [segments $device] {
        lassign $segment kind count start step
        for {set index 0} {$index < $count} {incr index} {
            lappend plan [list $kind $index {*}[lmap low $start increment $step {
                expr {$low + $index * $increment}
            }]]
        }
    }
    return $plan
}

proc ::lacet::swing::expected {device} {
    return [::lacet::point_keys [llength [plan $device]] {vg vd vs capacitance}]
}

proc ::lacet::swing::deck {device} {
    set segments [segments $device]
    set vectors [dict create COUNTS {} GATE_START {} GATE_STEP {} DRAIN_START {} DRAIN_STEP {} \
        SOURCE_START {} SOURCE_STEP {} DRIVE_GATE {} DRIVE_DRAIN {}]
    foreach segment $segments {
        lassign $segment kind count start step
        dict lappend vectors COUNTS $count
        foreach node {GATE DRAIN SOURCE} low $start increment $step {
            dict lappend vectors ${node}_START [expr {double($low)}]
            dict lappend vectors ${node}_STEP [expr {double($increment)}]
        }
        dict lappend vectors DRIVE_GATE [expr {[terminal $kind] == 0}]
        dict lappend vectors DRIVE_DRAIN [expr {[terminal $kind] == 1}]
    }
    set fields [dict create MODELS [::lacet::kit::model_lines] TEMP [dict get $device temp] \
        FLAVOUR [dict get $device flavour] W [dict get $device w] L [dict get $device l] \
        SIGN [::lacet::sweep::sign $device] PATHS [llength $segments] \
        FREQUENCY $::lacet::capacitance::frequency]
    dict for {key values} $vectors {
        dict set fields $key [join $values " "]
    }
    set name [dict get $device name]
    return [dict create name $name expect [expected $device] \
        text [::lacet::runner::deck swing.sp "swing $name" $fields [::lacet::kit::model_files]]]
}

# Turn the results of one deck into rows {kind index vg vd vs capacitance}
proc ::lacet::swing::rows {device log values} {
    set rows {}
    set n 0
    foreach planned [plan $device] {
        set row [lrange $planned 0 1]
        foreach key {vg vd vs} bias [lrange $planned 2 4] {
            ::lacet::sweep::planned_bias $device $log $values $n $key $bias
            lappend row $bias
        }
        lappend row [dict get $values capacitance_$n]
        lappend rows $row
        incr n
    }
    return $rows
}

# Integral of y over x by the trapezoid rule, from pairs {x y} in rising x
proc ::lacet::swing::trapezoid {table} {
    if {[llength $table] < 2} {
        ::lacet::fail swing trapezoid "[llength $table] points, at least 2 needed"
    }
    set sum 0.0
    foreach left [lrange $table 0 end-1] right [lrange $table 1 end] {
        lassign $left x0 y0
        lassign $right x1 y1
        if {$x1 <= $x0} {
            ::lacet::fail swing trapezoid "x does not rise from $x0 to $x1"
        }
        set sum [expr {$sum + ($x1 - $x0) * ($y0 + $y1) / 2.0}]
    }
    return $sum
}

# Kit swing of each path in coulombs, the capacitance integrated over the
# voltage of the terminal that moves
proc ::lacet::swing::kit {rows} {
    set result [dict create]
    foreach kind [kinds] {
        set column [expr {2 + [terminal $kind]}]
        set table {}
        foreach row $rows {
            if {[lindex $row 0] eq $kind} {
                lappend table [list [lindex $row $column] [lindex $row 5]]
            }
        }
        dict set result $kind [trapezoid $table]
    }
    return $result
}

# ACM swing of each path in coulombs, the charge of the terminal that moves
# at the end less that at the start
proc ::lacet::swing::model {device values geometry} {
    set result [dict create]
    foreach kind [kinds] {
        set terminal [terminal $kind]
        lassign [ends $device $kind] start end
        set high [lindex [::lacet::acm::charges $values $geometry {*}$end] $terminal]
        set low [lindex [::lacet::acm::charges $values $geometry {*}$start] $terminal]
        dict set result $kind [expr {$high - $low}]
    }
    return $result
}

# Relative error in % of each ACM swing against the kit's
proc ::lacet::swing::errors {kit acm} {
    set result [dict create]
    foreach kind [kinds] {
        dict set result $kind [expr {100.0 * ([dict get $acm $kind] - [dict get $kit $kind]) / [dict get $kit $kind]}]
    }
    return $result
}

proc ::lacet::swing::path {name} {
    return [::lacet::build_dir sweeps $name.swing]
}

proc ::lacet::swing::format_file {device hash rows} {
    variable columns
    return [::lacet::sweep::result_text "build swings" $hash $device $columns $rows 2]
}

# Run the kit decks of some devices and write each swing file
proc ::lacet::swing::build {{names {}}} {
    set devices [::lacet::devices::select $names]
    ::lacet::progress "swings: [llength $devices] devices, LACET_JOBS [::lacet::jobs]"
    foreach entry [::lacet::sweep::run_files $devices ::lacet::swing::deck ::lacet::swing::rows \
            ::lacet::swing::format_file ::lacet::swing::path] {
        lassign $entry device hash rows
        set swings [kit $rows]
        ::lacet::progress "[dict get $device name]: [llength $rows] points, swings\
[join [lmap kind [kinds] {format "%s %.4g C" $kind [dict get $swings $kind]}] {, }]"
    }
    return [lmap device $devices {path [dict get $device name]}]
}

# Read a swing file, check it against the device's plan, and check that
# the deck it records is the one the device gives now
proc ::lacet::swing::read {path} {
    variable columns
    set first [lindex [split [::lacet::read_text $path] \n] 0]
    if {![regexp {^# generated by `lacet build swings` from deck hash ([0-9a-f]{64})$} $first -> recorded]} {
        ::lacet::fail $path "line 1" "unparsable first line, which records the deck hash: $first"
    }
    set table [::lacet::sweep::read_table $path $columns]
    set device [dict get $table device]
    set plan [plan $device]
    set rows {}
    foreach {item fields} [dict get $table rows] {
        lassign $fields kind index
        if {$kind ni [kinds]} {
            ::lacet::fail $path "$item kind" "unknown path '$kind'"
        }
        if {![string is digit -strict $index]} {
            ::lacet::fail $path "$item index" "not a count: '$index'"
        }
        set row [list $kind [scan $index %d]]
        foreach key [lrange $columns 2 end] value [lrange $fields 2 end] {
            lappend row [::lacet::number $path "$item $key" $value]
        }
        if {[lindex $row 5] <= 0} {
            ::lacet::fail $path "$item capacitance" "not a positive capacitance: [lindex $row 5]"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $plan]} {
        ::lacet::fail $path points "[llength $rows] points, planned [llength $plan]; `lacet build swings` writes the file again"
    }
    foreach row $rows planned $plan number [::lacet::iota [llength $plan]] {
        if {[lrange $row 0 1] ne [lrange $planned 0 1]} {
            ::lacet::fail $path "point $number" "[lrange $row 0 1], planned [lrange $planned 0 1]"
        }
        foreach value [lrange $row 2 4] bias [lrange $planned 2 4] key {vg vd vs} {
            if {abs($value - $bias) > 1e-9 * max(1.0, abs($bias))} {
                ::lacet::fail $path "point $number $key" "$value V, planned $bias V"
            }
        }
    }
    set current [::lacet::runner::hash [dict get [deck $device] text]]
    if {$current ne $recorded} {
        ::lacet::fail $path deck "not the deck it was made from (hash [string range $recorded 0 11]\
recorded, [string range $current 0 11] now), run make swings"
    }
    return [dict create device $device rows $rows]
}

# Worst relative current error of the evaluator on one leg of the switching
# path, above threshold: the V_S = 0 saturation transfer curve or the output
# curve at V_G = VDD
proc ::lacet::swing::leg {device values classified kind} {
    variable legs
    if {$kind ni $legs} {
        ::lacet::fail swing $kind "not a leg, expected one of [join $legs {, }]"
    }
    set step [expr {$kind eq "transfer_saturation" ? 0.0 : [dict get $device vdd]}]
    set errors {}
    foreach point $classified {
        if {[dict get $point kind] ne $kind || abs([dict get $point step] - $step) > 1e-9 * max(1.0, $step)
                || ![dict get $point above]} {
            continue
        }
        set bias [list [dict get $point vg] [dict get $point vd] [dict get $point vs]]
        set measured [dict get $point id]
        lappend errors [list [expr {([::lacet::acm::current $values {*}$bias] - $measured) / $measured}] $bias]
    }
    if {![llength $errors]} {
        ::lacet::fail [dict get $device name] "$kind leg" "no point above threshold"
    }
    return [worst $errors]
}

# Largest magnitude of a list of {error bias}, as a percentage with its bias
proc ::lacet::swing::worst {errors} {
    if {![llength $errors]} {
        ::lacet::fail swing worst "no points to judge"
    }
    set worst -1.0
    foreach entry $errors {
        lassign $entry error bias
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
            set at $bias
        }
    }
    return [dict create worst_pct [expr {100.0 * $worst}] at $at]
}

# Figures of one device: the kit and ACM swings, their errors and the worst
# current error of each leg
proc ::lacet::swing::figures {name} {
    variable legs

    # Read the sweep, the swing file and both fits of the device
    set sweep [::lacet::fit::load $name]
    set device [dict get $sweep device]
    set measured [read [path $name]]
    if {[dict get $measured device name] ne $name} {
        ::lacet::fail [path $name] device "names [dict get $measured device name], not $name"
    }
    set values [dict get [::lacet::fit::read [::lacet::fit::path $name]] values]
    set capacitances [dict get [::lacet::capacitance::read_fit [::lacet::capacitance::fit_path $name]] capacitances]

    # Compare the swings of the kit and the ACM device
    set kit [kit [dict get $measured rows]]
    set acm [model $device $values [::lacet::capacitance::geometry $device $capacitances]]
    set errors [errors $kit $acm]

    # Judge the fitted current on each leg
    set worst [dict create]
    foreach kind $legs {
        dict set worst $kind [leg $device $values [dict get $sweep classified] $kind]
    }
    return [dict create kit $kit acm $acm error_pct $errors legs $worst]
}
