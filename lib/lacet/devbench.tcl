# Device figures from the sweeps and fits

namespace eval ::lacet::devbench {}

# Every figure of one device, computed now on the evaluator
proc ::lacet::devbench::figures {name} {
    set sweep [::lacet::sweep::read [::lacet::sweep::path $name]]
    set device [dict get $sweep device]
    set fit [::lacet::fit::read [::lacet::fit::path $name]]
    if {[dict get $fit device] ne $name} {
        ::lacet::fail [::lacet::fit::path $name] device "names [dict get $fit device], not $name"
    }
    set values [dict get $fit values]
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
    set figures [dict create device $device fit $fit \
        held_out [::lacet::figures::held_out $values [::lacet::fit::held $classified]] \
        oddness [::lacet::figures::oddness $values $vdd] \
        continuity $continuity peaks $peaks \
        treetop [::lacet::figures::treetop_summary $peaks $phit [lindex $values end-1]] set_aside $setAside]
    dict set figures misses [::lacet::figures::misses $device $figures]
    return $figures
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

# Print the figures of every device as name = value lines
proc ::lacet::devbench::print {} {
    foreach device [::lacet::devices::set] {
        set name [dict get $device name]
        set figures [figures $name]
        set ratios [lmap entry [dict get $figures continuity] {dict get $entry ratio}]
        set held [dict get $figures held_out]
        puts [format "%s_held_out_pct = %.4f" $name [dict get $held worst_pct]]
        puts [format "%s_sub_worst_decades = %.4f" $name [dict get $held worst_decades]]
        puts [format "%s_sub_median_decades = %.4f" $name [dict get $held median_decades]]
        puts [format "%s_set_aside = %d" $name [dict get $figures set_aside]]
        puts [format "%s_oddness = %.3g" $name [dict get $figures oddness]]
        puts [format "%s_continuity_min = %.4f" $name [tcl::mathfunc::min {*}$ratios]]
        puts [format "%s_continuity_max = %.4f" $name [tcl::mathfunc::max {*}$ratios]]
        puts [format "%s_treetop_rising = %d" $name [rising [dict get $figures peaks]]]
        puts [format "%s_treetop_peak_mphit = %.5f" $name [dict get $figures treetop highest_over_limit]]
        puts [format "%s_treetop_edges = %d" $name [dict get $figures treetop edges]]
    }
}
