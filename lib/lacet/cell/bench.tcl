# Library builds and their proof figures

namespace eval ::lacet::bench {
    variable kit_cells {
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__nor3_1
        sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__buf_8
    }
    variable classes {
        cell_rise cell_fall rise_transition fall_transition
        enable_cell_rise enable_cell_fall enable_rise_transition enable_fall_transition
        disable_cell_rise disable_cell_fall
    }
}

# Arc class of one chain table, as the kit's table names go, with the three-state
# arcs in classes of their own
proc ::lacet::bench::class {chain quantity} {
    set edge [::lacet::edge_word [dict get $chain output]]
    set prefix [dict get {combinational "" three_state_enable enable_ three_state_disable disable_} \
        [dict get $chain timing_type]]
    return $prefix[expr {$quantity eq "delay" ? "cell_$edge" : "${edge}_transition"}]
}

# Worst unseen-point ratio per arc class over a library
proc ::lacet::bench::unseen_rows {library} {
    set rows {}
    dict for {name cell} [dict get $library cells] {
        foreach chain [dict get $cell chains] {
            foreach quantity [::lacet::char::quantities $chain] {
                set figure [dict get $chain unseen $quantity]
                lappend rows [dict create cell $name related_pin [dict get $chain related_pin] \
                    class [class $chain $quantity] ratio [dict get $figure worst_ratio] \
                    error_ns [dict get $figure worst_error] at [dict get $figure at] \
                    count [dict get $figure count] \
                    grid "[llength [dict get $chain index_1]]x[llength [dict get $chain index_2]]" \
                    exhausted [llength [dict get $chain exhausted]]]
            }
        }
    }
    return $rows
}

proc ::lacet::bench::worst_by_class {rows} {
    set worst [dict create]
    foreach row $rows {
        set class [dict get $row class]
        if {![dict exists $worst $class] || [dict get $row ratio] > [dict get $worst $class ratio]} {
            dict set worst $class $row
        }
    }
    return $worst
}

# Cells whose unseen points miss the bound are left out of the written library
proc ::lacet::bench::misses {rows} {
    set misses [dict create]
    foreach row $rows {
        if {[dict get $row ratio] > 1.0} {
            dict lappend misses [dict get $row cell] $row
        }
    }
    return $misses
}

proc ::lacet::bench::path_points {library} {
    set names [dict keys [dict get $library cells]]
    set first [dict get $library cells [lindex $names 0] chains]
    set last [dict get $library cells [lindex $names end] chains]
    set slew [lindex [dict get [lindex $first 0] index_1] 2]
    set loads [dict get [lindex $last 0] index_2]
    return [list $slew [lindex $loads 2] $slew [lindex $loads 4]]
}

proc ::lacet::bench::write_rows {path rows} {
    set keys [dict keys [lindex $rows 0]]
    set lines [list [join $keys \t]]
    foreach row $rows {
        lappend lines [join [lmap key $keys {dict get $row $key}] \t]
    }
    ::lacet::write_atomic $path "[join $lines \n]\n"
}

proc ::lacet::bench::read_rows {path} {
    set lines [split [string trimright [::lacet::read_text $path] \n] \n]
    set keys [split [lindex $lines 0] \t]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $keys]} {
            ::lacet::fail $path "line $number" "has [llength $fields] fields, not [llength $keys]"
        }
        set row [dict create]
        foreach key $keys field $fields {
            dict set row $key $field
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        ::lacet::fail $path rows "holds no figures"
    }
    return $rows
}

# Characterise the kit-model library, write it, and time the chain through it
proc ::lacet::bench::kit {{datas {}}} {
    variable kit_cells
    set started [clock milliseconds]
    set ::lacet::runner::used {}
    set library [::lacet::char::cells $kit_cells $datas]

    # Build the Liberty and every figure in a staging folder and move them
    # into place only when all steps have passed, so that a failed build
    # leaves the last build's set as it was
    set staging [::lacet::build_dir staging kit[pid]]
    file delete -force $staging
    try {
        set library [stage $library $staging $started]
        publish $staging
    } on error {message options} {
        file delete -force $staging
        return -options $options $message
    }
    ::lacet::progress "wrote [::lacet::build_dir lib kit tt.lib] and [::lacet::build_dir figures kit]"
    return $library
}

# Write the library and its figures into a staging folder
proc ::lacet::bench::stage {library staging started} {
    set figures [file join $staging figures]
    set rows [unseen_rows $library]
    set misses [misses $rows]
    set rows [lmap row $rows {dict replace $row written [expr {![dict exists $misses [dict get $row cell]]}]}]
    write_rows [file join $figures unseen.tsv] $rows
    dict for {cell items} $misses {
        set worst [lindex [lsort -real -decreasing -index 1 [lmap item $items {list $item [dict get $item ratio]}]] 0 0]
        ::lacet::progress "left out: $cell, unseen-point ratio [format %.3f [dict get $worst ratio]] ([dict get $worst class] from [dict get $worst related_pin])"
    }
    set liberty [file join $staging tt.lib]
    ::lacet::liberty::write $liberty lacet_kit_tt $library [dict keys $misses]
    ::lacet::progress "staged $liberty"

    # Time the chain through the cells that the library holds. The OpenSTA
    # scripts kept under path/ and convention/ read the staged Liberty, so
    # point them at build/lib/kit/tt.lib before running them by hand.
    foreach cell [dict keys $misses] {
        dict unset library cells $cell
    }
    set pathRows {}
    foreach {slew load} [path_points $library] {
        lappend pathRows {*}[::lacet::path::compare $library $liberty [file join $figures path] $slew $load]
    }
    write_rows [file join $figures path.tsv] $pathRows
    foreach row $pathRows {
        ::lacet::progress [format "path %s at slew %g ns, load %g pF: OpenSTA %.4f ns, ngspice %.4f ns, %+.2f %%" \
            [dict get $row output] [dict get $row slew] [dict get $row load] \
            [dict get $row sta_ns] [dict get $row spice_ns] [dict get $row error_pct]]
    }
    write_rows [file join $figures convention.tsv] [convention $library $liberty [file join $figures convention]]
    write_rows [file join $figures disable.tsv] [disable_check $library]
    write_rows [file join $figures converged.tsv] [disable_converged $library]

    ::lacet::write_atomic [file join $figures decks.tsv] \
        "[join [lmap entry $::lacet::runner::used {join $entry \t}] \n]\n"
    ::lacet::write_atomic [file join $figures seconds] [expr {([clock milliseconds] - $started) / 1000.0}]\n
    return $library
}

# Replace the last build's Liberty and figures with the staged ones
proc ::lacet::bench::publish {staging} {
    set liberty [::lacet::build_dir lib kit tt.lib]
    set figures [::lacet::build_dir figures kit]

    # Remove the old set before the renames, so that a run stopped between
    # them leaves part of one build and never a mix of two
    file delete -force $liberty $figures
    file mkdir [file dirname $liberty] [file dirname $figures]
    file rename [file join $staging figures] $figures
    file rename [file join $staging tt.lib] $liberty
    file delete -force $staging
}

# Time ebufn_2 into inv_1 with OpenSTA and ngspice at the lightest load, where a
# three-state output's own capacitance counted twice would show most
proc ::lacet::bench::convention {library liberty directory} {
    set pair [dict create header [dict get $library header] cells [dict create]]
    foreach cell {sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__inv_1} {
        if {![dict exists $library cells $cell]} {
            ::lacet::fail $liberty $cell "is not in the library, so the load convention cannot be checked"
        }
        dict set pair cells $cell [dict get $library cells $cell]
    }
    set driver [lindex [dict get $library cells sky130_fd_sc_hd__ebufn_2 chains] 0]
    set receiver [lindex [dict get $library cells sky130_fd_sc_hd__inv_1 chains] 0]
    set slew [lindex [dict get $driver index_1] 2]
    set load [lindex [dict get $receiver index_2] 0]
    set rows [::lacet::path::compare $pair $liberty $directory $slew $load]
    foreach row $rows {
        ::lacet::progress [format "ebufn_2 into inv_1 %s at slew %g ns, load %g pF: OpenSTA %.4f ns, ngspice %.4f ns, %+.2f %%" \
            [dict get $row output] $slew $load [dict get $row sta_ns] [dict get $row spice_ns] [dict get $row error_pct]]
    }
    return $rows
}

# Prove each written disable table at one grid point by a second simulation
# with the output held at 0.3 VDD in place of mid-rail
proc ::lacet::bench::disable_check {library {share 0.3}} {
    set rows {}
    dict for {name cell} [dict get $library cells] {
        foreach chain [dict get $cell chains] {
            if {[dict get $chain timing_type] ne "three_state_disable"} continue
            set slew [lindex [dict get $chain index_1] 2]
            set load [lindex [dict get $chain index_2] 0]
            set table [lindex [dict get $chain delay] 2 0]
            set state [dict replace $chain side [lindex [dict get $chain sides] 0] \
                input [lindex [dict get $chain inputs] 0]]
            set data [dict get $cell data]
            set deck [::lacet::char::disable_deck $data $state [list [list $slew $load]] \
                [dict get $library header] $share]
            set values [dict get [::lacet::runner::run [list $deck]] [dict get $deck name]]
            set second [::lacet::char::release_delay $values 0 [dict get $chain output] [dict get $deck name]]
            set error [expr {100.0 * ($table - $second) / abs($second)}]
            ::lacet::progress [format "%s %s %s at slew %g ns: table %.4f ns, held at %.2f VDD %.4f ns, %+.2f %%" \
                $name [dict get $chain related_pin] [dict get $chain output] $slew $table $share $second $error]
            lappend rows [dict create cell $name related_pin [dict get $chain related_pin] \
                output [dict get $chain output] slew $slew table_ns $table second_ns $second error_pct $error]
        }
    }
    if {![llength $rows]} {
        ::lacet::fail [dict get $library header default_operating_conditions] disable "no three_state_disable arc to prove"
    }
    return $rows
}

# Judge one disable table entry against the same rule run at a fine step and
# at half that step; the half-step delay is the reference
proc ::lacet::bench::converged_row {table fine half rel abs} {
    foreach name {table fine half rel abs} {
        set $name [::lacet::number disable_converged $name [set $name]]
    }
    set error [expr {$table - $half}]
    set bound [expr {max($rel * abs($half), $abs)}]
    return [dict create table_ns $table fine_ns $fine half_ns $half \
        halving_ps [expr {1000.0 * abs($fine - $half)}] error_ns $error ratio [expr {abs($error) / $bound}]]
}

# Every entry of each written disable table against the same rule at a step fine
# enough for the release, and at half of it to show that the step has converged
proc ::lacet::bench::disable_converged {library {step 0.25e-12}} {
    set decks {}
    set jobs {}
    dict for {name cell} [dict get $library cells] {
        foreach chain [dict get $cell chains] {
            if {[dict get $chain timing_type] ne "three_state_disable"} continue
            set load [lindex [dict get $chain index_2] 0]
            set points [lmap slew [dict get $chain index_1] {list $slew $load}]
            set names {}
            foreach side [dict get $chain sides] input [dict get $chain inputs] {
                set state [dict replace $chain side $side input $input]
                foreach fraction {1.0 0.5} {
                    set deck [::lacet::char::disable_deck [dict get $cell data] $state $points \
                        [dict get $library header] {} [expr {$step * $fraction}]]
                    lappend decks $deck
                    lappend names $fraction [dict get $deck name]
                }
            }
            lappend jobs [list $name $chain $names]
        }
    }
    if {![llength $jobs]} {
        ::lacet::fail [dict get $library header default_operating_conditions] disable "no three_state_disable arc to judge"
    }
    ::lacet::progress "disable tables against a [format %g [expr {$step * 1e12}]] ps step: [llength $decks] decks"
    set results [::lacet::runner::run $decks]

    # Take the slowest side state at each step, as the table does
    set rows {}
    foreach job $jobs {
        lassign $job name chain names
        lassign [::lacet::char::bound $chain] rel abs
        set slot 0
        foreach slew [dict get $chain index_1] tableRow [dict get $chain delay] {
            set slowest [dict create 1.0 {} 0.5 {}]
            foreach {fraction deckName} $names {
                set delay [::lacet::char::release_delay [dict get $results $deckName] $slot \
                    [dict get $chain output] $deckName]
                if {[dict get $slowest $fraction] eq "" || $delay > [dict get $slowest $fraction]} {
                    dict set slowest $fraction $delay
                }
            }
            foreach load [dict get $chain index_2] table $tableRow {
                set row [converged_row $table [dict get $slowest 1.0] [dict get $slowest 0.5] $rel $abs]
                lappend rows [dict merge [dict create cell $name related_pin [dict get $chain related_pin] \
                    output [dict get $chain output] slew $slew load $load] $row]
            }
            set entry [lindex $rows end]
            ::lacet::progress [format "%s %s %s at slew %g ns: table %.4f ns, step %g ps %.4f ns, %g ps %.4f ns, ratio %.3f" \
                $name [dict get $chain related_pin] [dict get $chain output] $slew [dict get $entry table_ns] \
                [expr {$step * 1e12}] [dict get $entry fine_ns] [expr {$step * 0.5e12}] [dict get $entry half_ns] \
                [dict get $entry ratio]]
            incr slot
        }
    }
    return $rows
}

# Largest magnitude of the error_pct column
proc ::lacet::bench::largest_error {rows} {
    set largest 0.0
    foreach row $rows {
        set error [expr {abs([dict get $row error_pct])}]
        if {$error > $largest} {
            set largest $error
        }
    }
    return $largest
}

# Print the figures that the signoff spec rows judge
proc ::lacet::bench::print {name} {
    variable classes
    set figures [::lacet::build_dir figures $name]
    set rows [lsearch -all -inline -index 1 [lmap row [read_rows [file join $figures unseen.tsv]] {
        list $row [dict get $row written]}] 1]
    set worst [worst_by_class [lmap item $rows {lindex $item 0}]]
    foreach class $classes {
        if {![dict exists $worst $class]} {
            ::lacet::fail [file join $figures unseen.tsv] $class "no unseen-point figure for this arc class"
        }
        puts "unseen_$class = [format %.4f [dict get $worst $class ratio]]"
    }
    puts "path_error_pct = [format %.3f [largest_error [read_rows [file join $figures path.tsv]]]]"
    puts "load_convention_error_pct = [format %.3f [largest_error [read_rows [file join $figures convention.tsv]]]]"
    puts "disable_second_pct = [format %.3f [largest_error [read_rows [file join $figures disable.tsv]]]]"
    set converged [read_rows [file join $figures converged.tsv]]
    puts "disable_converged_ratio = [format %.4f [dict get [::lacet::table::worst $converged ratio] ratio]]"
    puts "disable_converged_halving_ps = [format %.4f [dict get [::lacet::table::worst $converged halving_ps] halving_ps]]"
}
