# Device figures from the sweeps and fits

namespace eval ::lacet::devbench {
    # Printed figures of a device and their formats
    variable formats {
        held_out_pct %.4f sub_worst_decades %.4f sub_median_decades %.4f set_aside %d
        oddness %.3g continuity_min %.4f continuity_max %.4f
        treetop_rising %d treetop_peak_mphit %.5f treetop_edges %d va_current %.3g va_charge %.3g
        series_residual %.3g offsweep_worst_pct %.4f offsweep_median_pct %.4f offsweep_sub_worst_decades %.4f
        offsweep_sub_median_decades %.4f offsweep_set_aside %d
    }

    # Set-wide figures and the side that is worst
    variable worst {
        oddness max continuity_min min continuity_max max
        treetop_rising min treetop_peak_mphit max treetop_edges max va_current max va_charge max
        series_residual max
    }
}

# Every figure of one device, computed now on the evaluator
proc ::lacet::devbench::figures {name} {
    set sweep [::lacet::sweep::read [::lacet::sweep::path $name]]
    set device [dict get $sweep device]
    set fit [::lacet::fit::read [::lacet::fit::path $name]]
    if {[dict get $fit device] ne $name} {
        ::lacet::fail [::lacet::fit::path $name] device "names [dict get $fit device], not $name"
    }
    set values [dict get $fit values]
    set capacitance [::lacet::capacitance::read_fit [::lacet::capacitance::fit_path $name]]
    if {[dict get $capacitance device] ne $name} {
        ::lacet::fail [::lacet::capacitance::fit_path $name] device "names [dict get $capacitance device], not $name"
    }
    set offsweep [::lacet::offsweep::read [::lacet::offsweep::path $name]]
    if {[dict get $offsweep device] ne $device} {
        ::lacet::fail [::lacet::offsweep::path $name] device "differs from the device line of [::lacet::sweep::path $name]"
    }
    set classified [::lacet::sweep::classify $device [dict get $sweep points]]
    set vdd [dict get $device vdd]
    set phit [lindex $values end]

    set setAside 0
    foreach point $classified {
        if {![dict get $point kept]} {
            incr setAside
        }
    }
    set continuity [::lacet::figures::continuity $values $vdd]
    set peaks [::lacet::figures::treetop $values $vdd]
    set figures [dict create device $device fit $fit capacitance $capacitance classified $classified \
        held_out [::lacet::figures::held_out $values [::lacet::fit::held $classified]] \
        oddness [::lacet::figures::oddness $values $vdd] \
        continuity $continuity peaks $peaks \
        treetop [::lacet::figures::treetop_summary $peaks $phit [dict get [::lacet::acm::unpack $values] ideality]] set_aside $setAside \
        series_residual [series_residual $values [lmap point $classified {
            list [dict get $point vg] [dict get $point vd] [dict get $point vs]
        }]] \
        offsweep [::lacet::offsweep::judge $device $values [dict get $offsweep points]]]
    dict set figures misses [::lacet::figures::misses $device $figures]
    return $figures
}

# Largest residual g(I)/I that the steps of R_S leave over every sweep bias
proc ::lacet::devbench::series_residual {values biases} {
    if {![llength $biases]} {
        ::lacet::fail devices series_residual "no sweep bias to take it over"
    }
    set worst 0.0
    foreach bias $biases {
        set worst [expr {max($worst, [::lacet::acm::residual $values {*}$bias])}]
    }
    return $worst
}

# Count the treetop steps that rise
proc ::lacet::devbench::rising {peaks} {
    set count 0
    foreach left [lrange $peaks 0 end-1] right [lrange $peaks 1 end] {
        if {[dict get $right peak] > [dict get $left peak]} {
            incr count
        }
    }
    return $count
}

# Printed figures of one device, keyed as in the bench lines
proc ::lacet::devbench::summary {figures} {
    set ratios [lmap entry [dict get $figures continuity] {dict get $entry ratio}]
    set held [dict get $figures held_out]
    return [dict create \
        held_out_pct [dict get $held worst_pct] \
        sub_worst_decades [dict get $held worst_decades] \
        sub_median_decades [dict get $held median_decades] \
        set_aside [dict get $figures set_aside] \
        oddness [dict get $figures oddness] \
        continuity_min [tcl::mathfunc::min {*}$ratios] \
        continuity_max [tcl::mathfunc::max {*}$ratios] \
        treetop_rising [rising [dict get $figures peaks]] \
        treetop_peak_mphit [dict get $figures treetop highest_over_limit] \
        treetop_edges [dict get $figures treetop edges] \
        series_residual [dict get $figures series_residual]]
}

# Printed off-sweep figures of one device, reported and not gated
proc ::lacet::devbench::offsweep_summary {figures} {
    set off [dict get $figures offsweep]
    return [dict create \
        offsweep_worst_pct [dict get $off worst_pct] \
        offsweep_median_pct [dict get $off median_pct] \
        offsweep_sub_worst_decades [dict get $off worst_decades] \
        offsweep_sub_median_decades [dict get $off median_decades] \
        offsweep_set_aside [dict get $off set_aside]]
}

# Worst of each set-wide figure over a list of device summaries, each with its name
proc ::lacet::devbench::set_worst {rows} {
    variable worst
    if {![llength $rows]} {
        ::lacet::fail devices set "no devices to take the worst over"
    }
    set result [dict create]
    foreach row $rows {
        set name [dict get $row name]
        foreach {figure side} $worst {
            if {![dict exists $row $figure]} {
                ::lacet::fail $name $figure "missing, so the set figure would leave this device out"
            }
            set value [dict get $row $figure]
            set number [::lacet::number $name $figure $value]
            if {![dict exists $result $figure]} {
                dict set result $figure $value
                continue
            }
            set standing [dict get $result $figure]
            if {($side eq "max" && $number > $standing) || ($side eq "min" && $number < $standing)} {
                dict set result $figure $value
            }
        }
    }
    return $result
}

# Print the figures of every device, then the worst over the set
proc ::lacet::devbench::print {} {
    variable formats
    variable worst

    # Compute every device before printing, so a failing one leaves no partial lines
    set rows {}
    set entries {}
    foreach device [::lacet::devices::set] {
        set name [dict get $device name]
        try {
            set figures [figures $name]
        } trap {LACET} {message} {
            ::lacet::fail $name figures "cannot be computed: $message"
        }
        lappend rows [dict merge [dict create name $name] [summary $figures] [offsweep_summary $figures]]
        lappend entries [dict create device $device values [dict get $figures fit values] \
            capacitances [dict get $figures capacitance capacitances]]
    }

    # Run every DEVICE's fitted set on the OSDI device at its sweep and charge biases
    set agreement [::lacet::veriloga::agreement $entries]
    set rows [lmap row $rows {
        set name [dict get $row name]
        dict set row va_current [dict get $agreement $name current worst]
        dict set row va_charge [dict get $agreement $name charge worst]
    }]
    set setWorst [set_worst $rows]

    # Per-device lines
    foreach row $rows {
        foreach {figure pattern} $formats {
            puts [format "%s_%s = $pattern" [dict get $row name] $figure [dict get $row $figure]]
        }
    }

    # Set lines
    foreach {figure -} $worst {
        puts [format "set_%s = [dict get $formats $figure]" $figure [dict get $setWorst $figure]]
    }
}
