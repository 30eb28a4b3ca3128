# Verilog-A device against the evaluator

namespace eval ::lacet::veriloga {
    # currents below this magnitude are not compared
    variable floor 1e-12
    # charge agreement points as fractions of VDD, each a gate, drain and
    # source level, and the drain of one more point in built-in voltages of
    # the junction, past the edge of its forward-bias continuation
    variable points {{0.25 1 0} {0.5 1 0} {1 0.5 0} {1 0.1 0} {1 0.1 0.25}}
    variable forward -0.75
    variable kinds {cgg cgd cgs cdd cdg cdb css csg csb}
    # names of the source and the device in the record that make osdi writes
    variable recorded {veriloga/acm.va build/osdi/acm.osdi}
}

proc ::lacet::veriloga::osdi {} {
    return [::lacet::build_dir osdi acm.osdi]
}

proc ::lacet::veriloga::source_path {} {
    return [file join [::lacet::root] veriloga acm.va]
}

# Fail for an OSDI device whose folder ngspice cannot name. It drops braces,
# quotes, $ and backquotes from a pre_osdi path even when the path is quoted.
proc ::lacet::veriloga::check_folder {path} {
    set path [file normalize $path]
    if {[regexp {[{}'$`]} $path]} {
        ::lacet::fail [file dirname $path] folder "ngspice cannot load an OSDI device from a folder\
with a brace, single quote, \$ or backquote in its path, move the project"
    }
}

# Check an OSDI device against the record that make osdi writes beside it,
# and give the Verilog-A source it was compiled from
proc ::lacet::veriloga::compiled_source {path} {
    variable recorded
    lassign $recorded sourceName deviceName
    set record $path.sha256
    if {![file exists $record]} {
        ::lacet::fail $path source "no record of the source it was compiled from in $record, run make osdi"
    }
    set hashes [::lacet::read_checksums $record $recorded]
    foreach name $recorded {
        if {![dict exists $hashes $name]} {
            ::lacet::fail $record $name "has no checksum, run make osdi"
        }
    }
    if {[::lacet::sha256_file $path] ne [dict get $hashes $deviceName]} {
        ::lacet::fail $path file "not the device recorded in $record, run make osdi"
    }
    set source [source_path]
    ::lacet::fit::check_input $path $source [dict get $hashes $sourceName] "make osdi"
    return $source
}

# Model card of a fitted set with its capacitances, the channel type chosen
# by the sweep sign and W and L in metres. Each value is written in the
# shortest form that reads back to the same double.
proc ::lacet::veriloga::card {device values capacitances} {
    set words [list type=[::lacet::sweep::sign $device]]
    foreach name [::lacet::acm::names] value $values {
        lappend words $name=[expr {double($value)}]
    }
    set geometry [::lacet::capacitance::geometry $device $capacitances]
    foreach name [list w l {*}[::lacet::acm::capacitance_names]] value $geometry {
        lappend words $name=[expr {double($value)}]
    }
    return [join $words " "]
}

proc ::lacet::veriloga::checked_osdi {} {
    set path [osdi]
    if {![file exists $path]} {
        ::lacet::fail $path file "the OSDI device is missing, run make osdi"
    }
    check_folder $path
    compiled_source $path
    return $path
}

# One deck that runs every bias of the device's sweep plan on the OSDI device
proc ::lacet::veriloga::deck {device values capacitances} {
    set path [checked_osdi]
    set name [dict get $device name]
    set substitutions [dict merge [::lacet::sweep::loop_fields $device] \
        [dict create CARD [card $device $values $capacitances] OSDI [file normalize $path]]]
    return [dict create name $name expect [::lacet::sweep::expected $device] \
        text [::lacet::runner::deck agreement.sp "agreement $name" $substitutions [list $path]]]
}

# Charge agreement biases of a device in the n-channel convention
proc ::lacet::veriloga::charge_points {device capacitances} {
    variable points
    variable forward
    set vdd [dict get $device vdd]
    set result [lmap point $points {lmap level $point {expr {$level * $vdd}}}]
    lappend result [list $vdd [expr {$forward * [lindex $capacitances 3]}] 0.0]
    return $result
}

# A bias value for compose, negative ones in parentheses
proc ::lacet::veriloga::compose_value {value} {
    set value [expr {double($value)}]
    return [expr {$value < 0 ? "($value)" : $value}]
}

# One deck that prints the OSDI device's capacitances at every charge point
proc ::lacet::veriloga::charge_deck {device values capacitances} {
    variable kinds
    set path [checked_osdi]
    set name [dict get $device name]
    set biases [charge_points $device $capacitances]
    set fields [dict create CARD [card $device $values $capacitances] OSDI [file normalize $path] \
        SIGN [::lacet::sweep::sign $device] POINTS [llength $biases]]
    foreach key {GATES DRAINS SOURCES} index {0 1 2} {
        dict set fields $key [join [lmap point $biases {compose_value [lindex $point $index]}] " "]
    }
    return [dict create name $name expect [::lacet::point_keys [llength $biases] [list vg vd vs {*}$kinds]] \
        text [::lacet::runner::deck charge.sp "charge $name" $fields [list $path]]]
}

# Largest difference of the OSDI capacitances from the evaluator's dQ/dV
# over the charge points, each relative to the largest of the nine at its
# bias, because a capacitance can pass through zero
proc ::lacet::veriloga::charge_difference {device values capacitances log results} {
    variable kinds
    set geometry [::lacet::capacitance::geometry $device $capacitances]
    set points [charge_points $device $capacitances]
    set worst -1.0
    set worstAt {}
    foreach point $points index [::lacet::iota [llength $points]] {
        foreach key {vg vd vs} bias $point {
            ::lacet::sweep::planned_bias $device $log $results $index $key $bias
        }
        set model [::lacet::acm::capacitances $values $geometry {*}$point]
        set scale [tcl::mathfunc::max {*}[lmap kind $kinds {expr {abs([dict get $model $kind])}}]]
        if {$scale == 0} {
            ::lacet::fail $log "[dict get $device name] point $index" "the evaluator gives no capacitance"
        }
        foreach kind $kinds {
            set relative [expr {abs([dict get $results ${kind}_$index] - [dict get $model $kind]) / $scale}]
            if {$relative > $worst} {
                set worst $relative
                set worstAt [list $kind {*}$point]
            }
        }
    }
    if {$worst < 0} {
        ::lacet::fail $log [dict get $device name] "no charge point"
    }
    return [dict create worst $worst worst_at $worstAt]
}

# Largest relative difference of the OSDI currents from the evaluator's,
# over the points whose evaluator current is at least the floor
proc ::lacet::veriloga::difference {values points} {
    variable floor
    set worst 0.0
    set worstAt {}
    set compared 0
    foreach point $points {
        lassign $point - - - - vg vd vs current
        set model [::lacet::acm::current $values $vg $vd $vs]
        if {abs($model) < $floor} {
            continue
        }
        incr compared
        set relative [expr {abs($current - $model) / abs($model)}]
        if {$relative > $worst || $worstAt eq ""} {
            set worst $relative
            set worstAt [list $vg $vd $vs]
        }
    }
    if {!$compared} {
        ::lacet::fail evaluator agreement "no point with a current of at least $floor A"
    }
    return [dict create worst $worst worst_at $worstAt compared $compared]
}

# Run the OSDI decks of some devices and give name -> current and charge differences
proc ::lacet::veriloga::agreement {entries} {
    set decks {}
    foreach entry $entries {
        set arguments [list [dict get $entry device] [dict get $entry values] [dict get $entry capacitances]]
        lappend decks [deck {*}$arguments]
        set charge [charge_deck {*}$arguments]
        dict set charge name "[dict get $entry device name] charge"
        lappend decks $charge
    }
    set results [::lacet::runner::run $decks]
    set figures [dict create]
    foreach entry $entries {current charge} $decks {
        set device [dict get $entry device]
        set name [dict get $device name]
        set points [::lacet::sweep::points $device [::lacet::runner::results_path $current] [dict get $results $name]]
        dict set figures $name current [difference [dict get $entry values] $points]
        dict set figures $name charge [charge_difference $device [dict get $entry values] \
            [dict get $entry capacitances] [::lacet::runner::results_path $charge] [dict get $results "$name charge"]]
    }
    return $figures
}

# Drain current, the device's own capacitances and those of AC runs of the
# OSDI device at one bias, the AC ones a second simulation beside dQ/dV
proc ::lacet::veriloga::at_point {device values capacitances point} {
    set path [checked_osdi]
    set sign [::lacet::sweep::sign $device]
    lassign $point vg vd vs
    set fields [dict create CARD [card $device $values $capacitances] OSDI [file normalize $path] \
        GATE [expr {$sign * $vg}] DRAIN [expr {$sign * $vd}] SOURCE [expr {$sign * $vs}] \
        FREQUENCY $::lacet::capacitance::frequency]
    set name "[dict get $device name] point"
    set deck [dict create name $name expect {ivd op_cgg op_cgd op_cgs cgg cgd cgs} \
        text [::lacet::runner::deck point.sp "point [dict get $device name] at $point" $fields [list $path]]]
    set results [dict get [::lacet::runner::run [list $deck]] $name]
    # give the drain current inward in the n-channel convention
    dict set results ivd [expr {-$sign * [dict get $results ivd]}]
    return $results
}
