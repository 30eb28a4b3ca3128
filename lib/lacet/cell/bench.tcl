# Library builds and their proof figures

namespace eval ::lacet::bench {
    variable kit_cells {
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__nor3_1
        sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__buf_8
    }
    variable classes {cell_rise cell_fall rise_transition fall_transition}
}

# Arc class of one chain table, as the kit's table names go
proc ::lacet::bench::class {chain quantity} {
    set edge [::lacet::edge_word [dict get $chain output]]
    set prefix [expr {[dict get $chain timing_type] eq "combinational" ? "" : "three_state_"}]
    return $prefix[expr {$quantity eq "delay" ? "cell_$edge" : "${edge}_transition"}]
}

# Worst unseen-point ratio per arc class over a library
proc ::lacet::bench::unseen_rows {library} {
    set rows {}
    dict for {name cell} [dict get $library cells] {
        foreach chain [dict get $cell chains] {
            foreach quantity {delay slew} {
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
    set figures [::lacet::build_dir figures kit]
    set rows [unseen_rows $library]
    set misses [misses $rows]
    set rows [lmap row $rows {dict replace $row written [expr {![dict exists $misses [dict get $row cell]]}]}]
    write_rows [file join $figures unseen.tsv] $rows
    dict for {cell items} $misses {
        set worst [lindex [lsort -real -decreasing -index 1 [lmap item $items {list $item [dict get $item ratio]}]] 0 0]
        ::lacet::progress "left out: $cell, unseen-point ratio [format %.3f [dict get $worst ratio]] ([dict get $worst class] from [dict get $worst related_pin])"
    }
    set liberty [::lacet::build_dir lib kit tt.lib]
    ::lacet::liberty::write $liberty lacet_kit_tt $library [dict keys $misses]
    ::lacet::progress "wrote $liberty"

    # Time the chain through the cells that the library holds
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
    ::lacet::write_atomic [file join $figures decks.tsv] \
        "[join [lmap entry $::lacet::runner::used {join $entry \t}] \n]\n"
    ::lacet::write_atomic [file join $figures seconds] [expr {([clock milliseconds] - $started) / 1000.0}]\n
    return $library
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
    set worstPath 0.0
    set rows [read_rows [file join $figures path.tsv]]
    foreach row $rows {
        set error [expr {abs([dict get $row error_pct])}]
        if {$error > $worstPath} {
            set worstPath $error
        }
    }
    puts "path_error_pct = [format %.3f $worstPath]"
}
