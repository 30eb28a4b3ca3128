# Cell characterisation

namespace eval ::lacet::char {
    # Drive resistances that bound the output edge, used for stop times and steps
    variable resistance_high 10e3
    variable resistance_low 1.5e3
    variable steps 20
    variable start_time 20e-12
    variable options "reltol=1e-4"
    variable rounds_limit 4

    # Disable arcs: the output is held by a source and the delay runs to the
    # point where the driver current has fallen to this share of its held value
    variable release_share 0.1
    variable hold_share 0.5

    # The driver current falls through its release level within a few tens of
    # picoseconds of the input midpoint, however slow the input ramp, and the
    # release time is interpolated between time points on that steep, curved
    # current. The disable step is therefore held to 1 ps as well.
    variable release_step 1e-12

    # Bound of the unseen points, relative and in ns, by timing type. The ebufn_2
    # pull-up current crosses the slow tail of an internal node's discharge near
    # its 10 % point, so its 1 to Z delay steps by 4.7 ps between input slews of
    # 32.0 and 33.5 ps, and the disable class takes twice the bound.
    variable bounds {
        combinational {0.05 0.002} three_state_enable {0.05 0.002} three_state_disable {0.10 0.004}
    }
}

# Bound of a chain's unseen points, as {relative ns}
proc ::lacet::char::bound {chain} {
    variable bounds
    return [dict get $bounds [dict get $chain timing_type]]
}

# Read a cell and write its netlist copy
proc ::lacet::char::prepare {cell} {
    set spice [::lacet::kit::path spice]
    set data [::lacet::netlist::read_cell $spice $cell]
    set name [dict get $data name]
    set copy [::lacet::build_dir netlists $name.spice]
    if {![file exists $copy] || [::lacet::read_text $copy] ne [dict get $data text]} {
        ::lacet::netlist::write_copy $data $copy
    }
    dict set data copy $copy
    dict set data logic [::lacet::logic::describe $data]
    dict set data pins [::lacet::netlist::pins $data]
    dict set data grids [::lacet::libread::grids [::lacet::kit::path liberty] $name]
    return $data
}

# Read a netlist copy that a build step may have changed
proc ::lacet::char::reload {data} {
    set copy [dict get $data copy]
    set changed [::lacet::netlist::read_cell $copy [dict get $data name]]
    foreach key {devices text} {
        dict set data $key [dict get $changed $key]
    }
    return $data
}

proc ::lacet::char::conditions {} {
    set header [::lacet::libread::header [::lacet::kit::path liberty]]
    set name [dict get $header default_operating_conditions]
    set corner [dict get $header operating_conditions $name]
    dict set header vdd [dict get $corner voltage]
    dict set header temperature [dict get $corner temperature]
    return $header
}

# Map cell ports to deck nodes
proc ::lacet::char::ports {data} {
    set nodes {}
    foreach port [dict get $data ports] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes vgnd }
            default    { lappend nodes [string tolower $port] }
        }
    }
    return [join $nodes " "]
}

# Device models of a cell's decks: the kit's, or those that its data names
# ({lines files}, the ACM cards and their OSDI device)
proc ::lacet::char::models {data} {
    if {[dict exists $data models]} {
        return [dict get $data models]
    }
    return [list [::lacet::kit::model_lines] [::lacet::kit::model_files]]
}

# Files that a deck of the cell loads, hashed into its header
proc ::lacet::char::loaded {data} {
    return [concat [lindex [models $data] 1] [list [dict get $data copy]]]
}

# Substitutions that every deck of one cell shares
proc ::lacet::char::cell_substitutions {data header static} {
    variable options
    return [dict create MODELS [lindex [models $data] 0] NETLIST [dict get $data copy] \
        TEMP [dict get $header temperature] OPTIONS $options VDD [dict get $header vdd] \
        STATIC $static PORTS [ports $data] CELL [dict get $data name]]
}

proc ::lacet::char::static_sources {side vdd} {
    set lines {}
    dict for {pin level} $side {
        set node [string tolower $pin]
        lappend lines "v$node $node 0 [expr {$level ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# Build one arc deck over a list of {slew load} points in ns and pF
proc ::lacet::char::arc_deck {data chain points header} {
    variable resistance_high
    variable resistance_low
    variable steps
    variable start_time
    set vdd [dict get $header vdd]
    set derate [dict get $header slew_derate_from_library]
    set in [::lacet::levels $header [dict get $chain input]]
    set out [::lacet::levels $header [dict get $chain output]]
    set rising_in [expr {[dict get $chain input] eq "rise"}]
    set rising_out [expr {[::lacet::edge_word [dict get $chain output]] eq "rise"}]
    set own [dict get $chain own_capacitance]

    # Size stop times and steps from the load and the input ramp
    set slews {}
    set loads {}
    set stops {}
    set limits {}
    foreach point $points {
        lassign $point slew load
        set slew [expr {$slew * 1e-9}]
        set external [expr {($load - $own) * 1e-12}]
        if {$external <= 0} {
            ::lacet::fail [dict get $data name] "load $load" "is not above the output's own capacitance $own"
        }
        set full [expr {$slew * $derate / [dict get $in span]}]
        set high [expr {$resistance_high * $load * 1e-12}]
        set low [expr {$resistance_low * $load * 1e-12 + 10e-12}]
        lappend slews [format %.6e $slew]
        lappend loads [format %.6e $external]
        lappend stops [format %.6e [expr {$start_time + 4 * $full + 4 * $high + 0.3e-9}]]
        lappend limits [format %.6e [expr {max($full, $low) / $steps}]]
    }
    set count [llength $points]
    if {$count == 1} {
        foreach list {slews loads stops limits} {
            lappend $list [lindex [set $list] 0]
        }
    }
    set outNode [string tolower [dict get $chain pin]]
    set settled [expr {$rising_out ? "final gt [expr {0.9 * $vdd}]" : "final lt [expr {0.1 * $vdd}]"}]
    set static [static_sources [dict get $chain side] $vdd]
    if {[dict get $chain timing_type] eq "three_state_enable"} {
        append static "\n\n* the enabled output starts at the opposite rail\n.ic v($outNode)=[expr {$rising_out ? 0 : $vdd}]"
    }
    set substitutions [dict merge [cell_substitutions $data $header $static] [dict create \
        PIN [string tolower [dict get $chain related_pin]] \
        V0 [expr {$rising_in ? 0 : $vdd}] V1 [expr {$rising_in ? $vdd : 0}] \
        OUT $outNode POINTS $count SLEWS $slews LOADS $loads STOPS $stops TMAXES $limits \
        RAMP [expr {$derate / [dict get $in span]}] T0 [format %.3e $start_time] \
        STEPS $steps SETTLED $settled \
        VIN_MID [dict get $in input] IN_EDGE [dict get $chain input] \
        VOUT_MID [dict get $out output] OUT_EDGE [::lacet::edge_word [dict get $chain output]] \
        VOUT_LOWER [dict get $out lower] VOUT_UPPER [dict get $out upper] DERATE $derate]]
    set title "[dict get $data name] [dict get $chain related_pin] [dict get $chain input] to [dict get $chain pin] [dict get $chain output] [side_text [dict get $chain side]]"
    set loaded [loaded $data]
    return [dict create name $title expect [::lacet::point_keys [llength $points] {delay slew}] \
        slots [::lacet::iota [llength $points]] \
        text [::lacet::runner::deck arc.sp $title $substitutions $loaded]]
}

# Holding voltage of a disable deck, strictly between the rails
proc ::lacet::char::hold_voltage {data vdd share} {
    if {!($share > 0.0 && $share < 1.0)} {
        ::lacet::fail [dict get $data name] "holding voltage" "[expr {$share * $vdd}] V is not between the rails"
    }
    return [expr {$share * $vdd}]
}

# Build one disable deck over the distinct slews of a list of {slew load} points;
# the held output makes the load irrelevant. A step in seconds, when given, is
# the maximum time step at every slew.
proc ::lacet::char::disable_deck {data chain points header {share {}} {step {}}} {
    variable hold_share
    variable release_share
    variable release_step
    variable start_time
    if {$share eq ""} {
        set share $hold_share
    }
    set vdd [dict get $header vdd]
    set derate [dict get $header slew_derate_from_library]
    set in [::lacet::levels $header [dict get $chain input]]
    set rising_in [expr {[dict get $chain input] eq "rise"}]
    set hold [hold_voltage $data $vdd $share]
    if {$step ne "" && [::lacet::number [dict get $data name] "disable step" $step] <= 0.0} {
        ::lacet::fail [dict get $data name] "disable step" "must be positive, not $step"
    }

    set slews {}
    set slots {}
    set limits {}
    set stops {}
    foreach point $points {
        set slew [format %.6e [expr {[lindex $point 0] * 1e-9}]]
        set slot [lsearch -exact $slews $slew]
        if {$slot < 0} {
            set slot [llength $slews]
            lappend slews $slew
            set full [expr {$slew * $derate / [dict get $in span]}]
            lappend limits [format %.6e [expr {$step eq "" ? min(max($full, 20e-12) / 40, $release_step) : $step}]]
            lappend stops [format %.6e [expr {$start_time + $full + 0.5e-9}]]
        }
        lappend slots $slot
    }
    set count [llength $slews]
    if {$count == 1} {
        foreach list {slews limits stops} {
            lappend $list [lindex [set $list] 0]
        }
    }
    set substitutions [dict merge [cell_substitutions $data $header [static_sources [dict get $chain side] $vdd]] [dict create \
        PIN [string tolower [dict get $chain related_pin]] \
        V0 [expr {$rising_in ? 0 : $vdd}] V1 [expr {$rising_in ? $vdd : 0}] \
        OUT [string tolower [dict get $chain pin]] \
        HOLD [format %.6g $hold] POINTS $count SLEWS $slews STOPS $stops TMAXES $limits \
        RAMP [expr {$derate / [dict get $in span]}] T0 [format %.3e $start_time] \
        VIN_MID [dict get $in input] IN_EDGE [dict get $chain input] SHARE $release_share]]
    set title "[dict get $data name] [dict get $chain related_pin] [dict get $chain input] to [dict get $chain pin] [dict get $chain output] [side_text [dict get $chain side]] held at [format %.6g $hold] V"
    if {$step ne ""} {
        append title " step [format %.6g $step] s"
    }
    set loaded [loaded $data]
    return [dict create name $title expect [::lacet::point_keys $count {held final enable release}] \
        slots $slots text [::lacet::runner::deck disable.sp $title $substitutions $loaded]]
}

# Delay of a disable arc in ns from the measured held and final driver currents.
# A driver that pulls the output up pushes a positive current into the holding source.
proc ::lacet::char::release_delay {values slot output {name disable}} {
    variable release_share
    foreach key {held final enable release} {
        if {![dict exists $values ${key}_$slot]} {
            ::lacet::fail $name "point $slot" "has no $key value"
        }
        set $key [dict get $values ${key}_$slot]
    }
    set sign [expr {[string match fall* $output] ? 1.0 : -1.0}]
    if {!($held * $sign > 0.0)} {
        ::lacet::fail $name "point $slot" "held current [format %.4g $held] A flows the wrong way for $output; the holding voltage is on the wrong side of the driven rail"
    }
    if {abs($final) > $release_share * abs($held)} {
        ::lacet::fail $name "point $slot" "the driver never turns off: final current [format %.4g $final] A is above [expr {$release_share * 100}] % of the held [format %.4g $held] A"
    }
    return [expr {($release - $enable) * 1e9}]
}

proc ::lacet::char::side_text {side} {
    set words {}
    dict for {pin level} $side {
        lappend words $pin=$level
    }
    return [expr {[llength $words] ? [join $words ,] : "no side inputs"}]
}

proc ::lacet::char::key {x y} {
    return [format "%.9g %.9g" $x $y]
}

# List the chains of a cell: one per timing group and output edge, each with its side states
proc ::lacet::char::chains {data} {
    set chains {}
    dict for {output description} [dict get $data logic] {
        set own [expr {[dict exists $data own $output] ? [dict get $data own $output] : 0.0}]
        foreach arc [dict get $description arcs] {
            set type [dict get $arc timing_type]
            set grid [grid $data [list $output [dict get $arc related_pin] $type [dict get $arc timing_sense]]]
            set byEdge [dict create]
            foreach edge [dict get $arc edges] {
                dict lappend byEdge [dict get $edge output] $edge
            }

            dict for {outputEdge edges} $byEdge {
                lappend chains [dict create cell [dict get $data name] pin $output \
                    related_pin [dict get $arc related_pin] timing_type $type \
                    timing_sense [dict get $arc timing_sense] output $outputEdge \
                    input [dict get [lindex $edges 0] input] \
                    sides [lmap edge $edges {dict get $edge side}] \
                    inputs [lmap edge $edges {dict get $edge input}] \
                    index_1 [dict get $grid index_1] index_2 [dict get $grid index_2] \
                    depth {} own_capacitance $own \
                    simulated [dict create] done 0 round 0]
            }
        }
    }
    return $chains
}

# Index grid of a timing group, as the kit's Liberty gives it
proc ::lacet::char::grid {data key} {
    if {![dict exists $data grids $key]} {
        ::lacet::fail [::lacet::kit::path liberty] $key "no index grid for this timing group"
    }
    return [dict get $data grids $key]
}

# Points a chain still needs: its grid and the probes of every grid cell
proc ::lacet::char::needed {chain} {
    set points {}
    set seen [dict create]
    foreach x [dict get $chain index_1] {
        foreach y [dict get $chain index_2] {
            lappend candidates [list $x $y]
        }
    }
    foreach probe [::lacet::table::probes [dict get $chain index_1] [dict get $chain index_2]] {
        lappend candidates [list [dict get $probe x] [dict get $probe y]]
    }
    foreach point $candidates {
        set key [key {*}$point]
        if {[dict exists $chain simulated $key] || [dict exists $seen $key]} continue
        dict set seen $key 1
        lappend points $point
    }
    return $points
}

# Slowest side state at one point
proc ::lacet::char::value {chain x y quantity} {
    set worst {}
    foreach state [dict get $chain simulated [key $x $y]] {
        set value [dict get $state $quantity]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc ::lacet::char::table {chain quantity} {
    set rows {}
    foreach x [dict get $chain index_1] {
        set row {}
        foreach y [dict get $chain index_2] {
            lappend row [value $chain $x $y $quantity]
        }
        lappend rows $row
    }
    return $rows
}

proc ::lacet::char::probe_values {chain probes quantity} {
    return [lmap probe $probes {value $chain [dict get $probe x] [dict get $probe y] $quantity}]
}

# Tables of a chain; a disable arc has zero transitions and no slew table
proc ::lacet::char::quantities {chain} {
    return [expr {[dict get $chain timing_type] eq "three_state_disable" ? {delay} : {delay slew}}]
}

# Judge a chain's probes and plan its next grid
proc ::lacet::char::judge {chain} {
    set index1 [dict get $chain index_1]
    set index2 [dict get $chain index_2]
    set probes [::lacet::table::probes $index1 $index2]
    set judged {}
    lassign [bound $chain] rel abs
    foreach quantity [quantities $chain] {
        foreach item [::lacet::table::judge $index1 $index2 [table $chain $quantity] \
                $probes [probe_values $chain $probes $quantity] [expr {$rel / 2}] [expr {$abs / 2}]] {
            lappend judged [dict replace $item quantity $quantity]
        }
    }
    return $judged
}

# Run one deck per chain and side state over the points that pointsCommand
# gives a chain, and store each result by point and side state
proc ::lacet::char::run_points {datas chains header pointsCommand label} {
    set decks {}
    set owners {}
    for {set c 0} {$c < [llength $chains]} {incr c} {
        set chain [lindex $chains $c]
        if {[dict get $chain done]} continue
        set points [{*}$pointsCommand $chain]
        if {[llength $points] == 0} continue
        set data [dict get $datas [dict get $chain cell]]
        set s 0
        foreach side [dict get $chain sides] input [dict get $chain inputs] {
            set state [dict replace $chain side $side input $input]
            if {[dict get $chain timing_type] eq "three_state_disable"} {
                set deck [disable_deck $data $state $points $header]
            } else {
                set deck [arc_deck $data $state $points $header]
            }
            lappend decks $deck
            lappend owners [list $c $s $points [dict get $deck name] [dict get $deck slots]]
            incr s
        }
    }
    if {[llength $decks] == 0} {
        return [list $chains 0]
    }
    ::lacet::progress "$label: [llength $decks] decks"
    set results [::lacet::runner::run $decks]
    foreach owner $owners {
        lassign $owner c s points name slots
        set chain [lindex $chains $c]
        set values [dict get $results $name]
        foreach point $points k $slots {
            set key [key {*}$point]
            set states [expr {[dict exists $chain simulated $key] ? [dict get $chain simulated $key] : {}}]
            if {[dict get $chain timing_type] eq "three_state_disable"} {
                set entry [dict create delay [release_delay $values $k [dict get $chain output] $name] slew 0.0]
            } else {
                set entry [dict create delay [expr {[dict get $values delay_$k] * 1e9}] \
                    slew [expr {[dict get $values slew_$k] * 1e9}]]
            }
            lset states $s $entry
            dict set chain simulated $key $states
        }
        lset chains $c $chain
    }
    return [list $chains [llength $decks]]
}

# Characterise chains to the refinement bound, one deck per chain and side state each round
proc ::lacet::char::run_chains {datas chains header} {
    variable rounds_limit
    set round 0
    while 1 {
        lassign [run_points $datas $chains $header ::lacet::char::needed "round $round"] chains count
        if {$count == 0} break

        # Refine where the probes miss the half bound
        for {set c 0} {$c < [llength $chains]} {incr c} {
            set chain [lindex $chains $c]
            if {[dict get $chain done]} continue
            if {[llength [needed $chain]] > 0} continue
            set plan [::lacet::table::plan [dict get $chain index_1] [dict get $chain index_2] \
                [judge $chain] [dict get $chain depth]]
            set added [expr {[llength [dict get $plan added_1]] + [llength [dict get $plan added_2]]}]
            dict set chain exhausted [dict get $plan exhausted]
            if {$added == 0 || $round >= $rounds_limit} {
                dict set chain done 1
            } else {
                foreach key {index_1 index_2 depth} {
                    dict set chain $key [dict get $plan $key]
                }
            }
            lset chains $c $chain
        }
        incr round
    }
    return $chains
}

# Points of a chain's grid that it has not simulated, with no probe between them
proc ::lacet::char::grid_points {chain} {
    set points {}
    foreach x [dict get $chain index_1] {
        foreach y [dict get $chain index_2] {
            if {![dict exists $chain simulated [key $x $y]]} {
                lappend points [list $x $y]
            }
        }
    }
    return $points
}

# Pin capacitance from the charge over the swing, for each input and edge
proc ::lacet::char::pin_decks {data header} {
    set decks {}
    set vdd [dict get $header vdd]
    set derate [dict get $header slew_derate_from_library]
    foreach pin [dict get $data pins inputs] {
        set chain [first_chain $data $pin]
        set grid [grid $data [dict get $chain grid_key]]
        set slew [expr {[lindex [dict get $grid index_1] 2] * 1e-9}]
        set load [expr {[lindex [dict get $grid index_2] 1] * 1e-12}]
        foreach input {rise fall} {
            set in [::lacet::levels $header $input]
            set full [expr {$slew * $derate / [dict get $in span]}]
            set side [dict get $chain side]
            set outEdge [dict get $chain output]
            # A three-state output keeps its level when the other edge releases it
            if {$input ne [dict get $chain input] && [dict get $chain type] eq "combinational"} {
                set outEdge [expr {$outEdge eq "rise" ? "fall" : "rise"}]
            }
            set settled [expr {$outEdge eq "rise" ? "final gt [expr {0.9 * $vdd}]" : "final lt [expr {0.1 * $vdd}]"}]
            set stop [expr {20e-12 + $full + 8 * 10e3 * $load + 2e-9}]
            set substitutions [dict merge [cell_substitutions $data $header [static_sources $side $vdd]] [dict create \
                PIN [string tolower $pin] \
                V0 [expr {$input eq "rise" ? 0 : $vdd}] V1 [expr {$input eq "rise" ? $vdd : 0}] \
                T0 20p T1 [format %.6e [expr {20e-12 + $full}]] \
                OUT [string tolower [dict get $chain pin]] LOAD [format %.6e $load] \
                TMAX [format %.6e [expr {$full / 50}]] TSTOP [format %.6e $stop] SETTLED $settled]]
            set title "[dict get $data name] $pin $input capacitance"
            set loaded [loaded $data]
            lappend decks [dict create name $title expect {capacitance settled} pin $pin input $input \
                text [::lacet::runner::deck pincap.sp $title $substitutions $loaded]]
        }
    }
    return $decks
}

# Capacitance of each three-state output, from the charge over the swing with
# the driver off, rounded as the Liberty writes it so that the load convention
# takes back exactly what OpenSTA adds to the net
proc ::lacet::char::output_capacitances {data header} {
    set vdd [dict get $header vdd]
    set derate [dict get $header slew_derate_from_library]
    set table [::lacet::logic::truth_table $data]
    set inputs [dict get $table inputs]
    set decks {}
    foreach pin [dict get $table outputs] {
        if {[dict get $data logic $pin three_state] eq ""} continue
        set grid [grid $data [lindex [lsort [lmap key [dict keys [dict get $data grids]] {
            expr {[lindex $key 0] eq $pin ? $key : [continue]}}]] 0]]
        set slew [expr {[lindex [dict get $grid index_1] 2] * 1e-9}]
        foreach row [dict get $table rows] {
            if {[dict get $row out $pin] ne "Z"} continue
            set side [dict create]
            foreach name $inputs level [dict get $row in] {
                dict set side $name $level
            }
            foreach edge {rise fall} {
                set full [expr {$slew * $derate / [dict get [::lacet::levels $header $edge] span]}]
                set substitutions [dict merge [cell_substitutions $data $header [static_sources $side $vdd]] [dict create \
                    OUT [string tolower $pin] \
                    V0 [expr {$edge eq "rise" ? 0 : $vdd}] V1 [expr {$edge eq "rise" ? $vdd : 0}] \
                    T0 20p T1 [format %.6e [expr {20e-12 + $full}]] \
                    TMAX [format %.6e [expr {$full / 50}]] TSTOP [format %.6e [expr {20e-12 + $full + 1e-9}]]]]
                set title "[dict get $data name] $pin $edge capacitance with the driver off at [side_text $side]"
                set loaded [loaded $data]
                lappend decks [dict create name $title expect {capacitance} pin $pin \
                    text [::lacet::runner::deck outcap.sp $title $substitutions $loaded]]
            }
        }
    }
    if {![llength $decks]} {
        return {}
    }
    set results [::lacet::runner::run $decks]
    set sums [dict create]
    foreach deck $decks {
        dict lappend sums [dict get $deck pin] [dict get $results [dict get $deck name] capacitance]
    }
    set capacitances [dict create]
    dict for {pin values} $sums {
        set mean [expr {[::tcl::mathop::+ {*}$values] / [llength $values] * 1e12}]
        dict set capacitances $pin [format %.7f $mean]
        ::lacet::progress "[dict get $data name] $pin: [format %.4f [expr {$mean * 1e3}]] fF with the driver off, mean of [llength $values] ramps"
    }
    return $capacitances
}

# First sensitising state of an input, for the pin capacitance decks
proc ::lacet::char::first_chain {data pin} {
    dict for {output description} [dict get $data logic] {
        foreach arc [dict get $description arcs] {
            if {[dict get $arc related_pin] ne $pin} continue
            set edge [lindex [dict get $arc edges] 0]
            return [dict create pin $output side [dict get $edge side] input [dict get $edge input] \
                type [dict get $arc timing_type] \
                output [::lacet::edge_word [dict get $edge output]] \
                grid_key [list $output $pin [dict get $arc timing_type] [dict get $arc timing_sense]]]
        }
    }
    ::lacet::fail [dict get $data name] $pin "input with no arc"
}

proc ::lacet::char::pin_capacitances {data header} {
    set decks [pin_decks $data $header]
    set results [::lacet::runner::run $decks]
    set capacitances [dict create]
    foreach deck $decks {
        set values [dict get $results [dict get $deck name]]
        if {[dict get $values settled] != 1} {
            ::lacet::fail [dict get $data name] [dict get $deck name] "output did not settle"
        }
        dict set capacitances [dict get $deck pin] [dict get $deck input] \
            [expr {[dict get $values capacitance] * 1e12}]
    }
    return $capacitances
}

# Characterise cells into the dict that the Liberty writer takes
proc ::lacet::char::cells {cells {datas {}}} {
    set header [conditions]
    if {[dict size $datas] == 0} {
        foreach cell $cells {
            set data [prepare $cell]
            dict set datas [dict get $data name] $data
        }
    }
    dict for {name data} $datas {
        dict set datas $name own [output_capacitances $data $header]
    }
    set chains {}
    dict for {name data} $datas {
        ::lacet::progress "cell $name: [llength [chains $data]] chains"
        lappend chains {*}[chains $data]
    }
    set chains [run_chains $datas $chains $header]
    set library [dict create header $header cells [dict create]]
    dict for {name data} $datas {
        set cell [dict create data $data chains {} \
            capacitance [pin_capacitances $data $header] \
            area [::lacet::libread::lef_area [::lacet::kit::path lef] $name]]
        foreach chain $chains {
            if {[dict get $chain cell] ne $name} continue
            foreach quantity [quantities $chain] {
                dict set chain $quantity [table $chain $quantity]
            }
            dict set chain unseen [unseen $chain]
            dict lappend cell chains $chain
        }
        dict set library cells $name $cell
    }
    return $library
}

# Unseen-point figures of a finished chain, over the centres of its final grid
proc ::lacet::char::unseen {chain} {
    set index1 [dict get $chain index_1]
    set index2 [dict get $chain index_2]
    set centres [lsearch -all -inline -index 1 [lmap probe [::lacet::table::probes $index1 $index2] {
        list $probe [dict get $probe kind]}] centre]
    set centres [lmap item $centres {lindex $item 0}]
    set figures [dict create]
    foreach quantity [quantities $chain] {
        dict set figures $quantity [::lacet::table::unseen $index1 $index2 [table $chain $quantity] \
            $centres [probe_values $chain $centres $quantity] {*}[bound $chain]]
    }
    return $figures
}

# Input capacitance from small-signal runs across the swing, averaged over the bias
proc ::lacet::char::ac_capacitance {data pin side output load header {count 19}} {
    set vdd [dict get $header vdd]
    set biases {}
    for {set k 0} {$k < $count} {incr k} {
        lappend biases [format %.6f [expr {$vdd * $k / ($count - 1.0)}]]
    }
    set substitutions [dict merge [cell_substitutions $data $header [static_sources $side $vdd]] [dict create \
        PIN [string tolower $pin] OUT [string tolower $output] \
        LOAD [format %.6e [expr {$load * 1e-12}]] BIASES $biases FREQUENCY 1e6]]
    set title "[dict get $data name] $pin small-signal capacitance"
    set loaded [loaded $data]
    set expect [lmap k [::lacet::iota $count] {string cat capacitance_ $k}]
    set results [::lacet::runner::run [list [dict create name $title expect $expect \
        text [::lacet::runner::deck acpin.sp $title $substitutions $loaded]]]]
    set values [lmap key $expect {dict get $results $title $key}]

    # Trapezoid mean over the swing, in pF
    set sum 0.0
    for {set k 1} {$k < $count} {incr k} {
        set sum [expr {$sum + ([lindex $values [expr {$k - 1}]] + [lindex $values $k]) / 2.0}]
    }
    return [expr {$sum / ($count - 1) * 1e12}]
}
