# Verilog-A device against the evaluator

namespace eval ::lacet::veriloga {
    # currents below this magnitude are not compared
    variable floor 1e-12
}

proc ::lacet::veriloga::osdi {} {
    return [::lacet::build_dir osdi acm.osdi]
}

# Model card of a fitted set, the channel type chosen by the sweep sign.
# Each value is written in the shortest form that reads back to the same
# double.
proc ::lacet::veriloga::card {device values} {
    set words [list type=[::lacet::sweep::sign $device]]
    foreach name [::lacet::acm::names] value $values {
        lappend words $name=[expr {double($value)}]
    }
    return [join $words " "]
}

# One deck that runs every bias of the device's sweep plan on the OSDI device
proc ::lacet::veriloga::deck {device values} {
    set path [osdi]
    if {![file exists $path]} {
        ::lacet::fail $path file "the OSDI device is missing, run make osdi"
    }
    set name [dict get $device name]
    set substitutions [dict merge [::lacet::sweep::loop_fields $device] \
        [dict create CARD [card $device $values] OSDI [file normalize $path]]]
    return [dict create name $name expect [::lacet::sweep::expected $device] \
        text [::lacet::runner::deck agreement.sp "agreement $name" $substitutions [list $path]]]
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

# Run the OSDI decks of some devices and give name -> difference
proc ::lacet::veriloga::agreement {entries} {
    set decks [lmap entry $entries {deck [dict get $entry device] [dict get $entry values]}]
    set results [::lacet::runner::run $decks]
    set figures [dict create]
    foreach entry $entries deck $decks {
        set device [dict get $entry device]
        set name [dict get $device name]
        set hash [::lacet::runner::hash [dict get $deck text]]
        set log [file join [::lacet::runner::cache_dir $hash] results.tsv]
        set points [::lacet::sweep::points $device $log [dict get $results $name]]
        dict set figures $name [difference [dict get $entry values] $points]
    }
    return $figures
}
