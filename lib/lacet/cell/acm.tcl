# ACM substitution: the kit cells with the fitted devices in place of the kit's

namespace eval ::lacet::acmcell {
    # bound of the ACM tables against the kit's: 10 % or 4 ps (in ns)
    variable rel 0.10
    variable abs 0.004
    # columns of the table file that the study reads
    variable columns {cell pin related_pin timing_type timing_sense output quantity slew load kit acm}
}

# Model cards of the model library, by name
proc ::lacet::acmcell::cards {path} {
    if {![file exists $path]} {
        ::lacet::fail $path file "the model library is missing, run make models"
    }
    set names {}
    foreach line [split [::lacet::read_text $path] \n] {
        if {[regexp {^\.model\s+(\S+)\s+acm\M} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Text of a cell's netlist with every kit transistor replaced by an N
# instance of the OSDI device, its card named after the transistor's DEVICE;
# the card holds W and L, so the line carries no geometry
proc ::lacet::acmcell::netlist_text {data cards temperature} {
    set lines [list ".subckt [dict get $data name] [join [dict get $data ports] { }]"]
    foreach device [dict get $data devices] {
        set device_name [::lacet::devices::name [dict get $device flavour] [dict get $device l] \
            [dict get $device w] $temperature]
        set card acm_$device_name
        if {$card ni $cards} {
            ::lacet::fail [dict get $data name] [dict get $device name] \
                "its DEVICE $device_name has no fitted set in the model library"
        }
        set instance N[string range [dict get $device name] 1 end]
        lappend lines [join [list $instance [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk] $card] " "]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# The kit cell data with the substituted netlist and the ACM device models
proc ::lacet::acmcell::prepare {data header} {
    set library [::lacet::build_dir models sky130_acm_tt.spice]
    set osdi [::lacet::veriloga::checked_osdi]
    set text [netlist_text $data [cards $library] [dict get $header temperature]]
    set copy [::lacet::build_dir netlists acm [dict get $data name].spice]
    file mkdir [file dirname $copy]
    ::lacet::write_if_changed $copy $text
    set lines [join [list "* the ACM device and the fitted cards" ".control" \
        "pre_osdi '[file normalize $osdi]'" ".endc" ".include '[file normalize $library]'"] \n]
    return [dict replace $data copy $copy models [list $lines [list $osdi $library]]]
}

# Characterise the cells of a kit library once more with the ACM devices,
# at the final grid of each kit table, every side state, the slowest kept
proc ::lacet::acmcell::characterise {kit} {
    set header [dict get $kit header]
    set datas [dict create]
    set chains {}
    dict for {name cell} [dict get $kit cells] {
        set data [prepare [dict get $cell data] $header]
        dict set data own [::lacet::char::output_capacitances $data $header]
        dict set datas $name $data
        foreach chain [dict get $cell chains] {
            set own [expr {[dict exists $data own [dict get $chain pin]] ? [dict get $data own [dict get $chain pin]] : 0.0}]
            lappend chains [dict replace $chain simulated [dict create] done 0 own_capacitance $own]
        }
    }
    lassign [::lacet::char::run_points $datas $chains $header ::lacet::char::grid_points "ACM grid"] chains
    set library [dict create header $header cells [dict create]]
    dict for {name data} $datas {
        set cell [dict create data $data chains {} capacitance [::lacet::char::pin_capacitances $data $header]]
        foreach chain $chains {
            if {[dict get $chain cell] ne $name} continue
            foreach quantity [::lacet::char::quantities $chain] {
                dict set chain $quantity [::lacet::char::table $chain $quantity]
            }
            dict lappend cell chains $chain
        }
        dict set library cells $name $cell
    }
    return $library
}

# Rows {cell pin related_pin timing_type timing_sense output quantity slew load kit acm}
# of every table entry of both libraries, which must hold the same chains
proc ::lacet::acmcell::rows {kit acm} {
    set rows {}
    dict for {name cell} [dict get $kit cells] {
        set other [dict get $acm cells $name chains]
        foreach chain [dict get $cell chains] twin $other {
            foreach key {pin related_pin timing_type timing_sense output index_1 index_2} {
                if {[dict get $chain $key] ne [dict get $twin $key]} {
                    ::lacet::fail acm $name "the ACM chains differ from the kit's in $key"
                }
            }
            foreach quantity [::lacet::char::quantities $chain] {
                foreach x [dict get $chain index_1] kitRow [dict get $chain $quantity] acmRow [dict get $twin $quantity] {
                    foreach y [dict get $chain index_2] kitValue $kitRow acmValue $acmRow {
                        lappend rows [list $name [dict get $chain pin] [dict get $chain related_pin] \
                            [dict get $chain timing_type] [dict get $chain timing_sense] \
                            [dict get $chain output] $quantity $x $y $kitValue $acmValue]
                    }
                }
            }
        }
    }
    return $rows
}

proc ::lacet::acmcell::path {name} {
    return [::lacet::build_dir figures acm $name]
}

# Write the table rows and the pin capacitances of both libraries
proc ::lacet::acmcell::write {kit acm} {
    variable columns
    set lines [list "# generated by lacet build acm: every table entry of the kit library and of its ACM twin" \
        [join $columns \t]]
    foreach row [rows $kit $acm] {
        lappend lines [join [lmap value $row {
            expr {[string is double -strict $value] ? [format %.9g $value] : $value}
        }] \t]
    }
    file mkdir [path ""]
    ::lacet::write_atomic [path tables.tsv] "[join $lines \n]\n"
    set lines [list "# generated by lacet build acm: input capacitance of each pin and edge, kit and ACM, in pF" \
        [join {cell pin edge kit acm} \t]]
    dict for {name cell} [dict get $kit cells] {
        dict for {pin edges} [dict get $cell capacitance] {
            foreach edge {rise fall} {
                lappend lines [join [list $name $pin $edge [format %.9g [dict get $edges $edge]] \
                    [format %.9g [dict get $acm cells $name capacitance $pin $edge]]] \t]
            }
        }
    }
    ::lacet::write_atomic [path capacitance.tsv] "[join $lines \n]\n"
    return [path tables.tsv]
}

# Characterise the kit cells and their ACM twins and write the study's
# inputs. Each cell runs on its own, so a cell whose ACM decks fail is
# recorded with the runner's message and the others still run; no failed
# entry gets a value.
proc ::lacet::acmcell::build {} {
    set kit [::lacet::char::cells $::lacet::bench::kit_cells]
    set acm [dict create header [dict get $kit header] cells [dict create]]
    set passed [dict create header [dict get $kit header] cells [dict create]]
    set failures {}
    dict for {name cell} [dict get $kit cells] {
        set one [dict create header [dict get $kit header] cells [dict create $name $cell]]
        try {
            set result [characterise $one]
        } trap {LACET} {message} {
            ::lacet::progress "$name: the ACM characterisation failed: $message"
            # name the run folder from the project root, as every report does
            lappend failures [list $name [string map [list \t " " \n " " "[::lacet::root]/" ""] $message]]
            continue
        }
        dict set acm cells $name [dict get $result cells $name]
        dict set passed cells $name $cell
    }
    set lines [list "# generated by lacet build acm: cells whose ACM decks failed, with the runner's message" \
        [join {cell message} \t]]
    foreach failure $failures {
        lappend lines [join $failure \t]
    }
    file mkdir [path ""]
    ::lacet::write_atomic [path failures.tsv] "[join $lines \n]\n"
    return [write $passed $acm]
}

# Cells whose ACM characterisation failed, with the message, as a dict
proc ::lacet::acmcell::read_failures {path} {
    set result [dict create]
    set number 0
    foreach line [split [string trimright [::lacet::read_text $path] \n] \n] {
        incr number
        if {$number == 1 && [string index $line 0] eq "#"} continue
        if {$number <= 2 && $line eq "cell\tmessage"} continue
        set fields [split $line \t]
        if {[llength $fields] != 2 || [lindex $fields 1] eq ""} {
            ::lacet::fail $path "line $number" "expected a cell and a message: $line"
        }
        dict set result {*}$fields
    }
    return $result
}

# Read a tab-separated file of the study with its header line, each field checked
proc ::lacet::acmcell::read_file {path columns numeric} {
    set rows {}
    set number 0
    foreach line [split [string trimright [::lacet::read_text $path] \n] \n] {
        incr number
        if {$number == 1 && [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {$number <= 2 && $fields eq $columns} continue
        if {[llength $fields] != [llength $columns]} {
            ::lacet::fail $path "line $number" "[llength $fields] fields, expected [llength $columns]: $line"
        }
        set row [dict create]
        foreach key $columns value $fields {
            if {$key in $numeric} {
                set value [::lacet::number $path "line $number $key" $value]
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        ::lacet::fail $path rows "holds no rows"
    }
    return $rows
}

proc ::lacet::acmcell::read_tables {path} {
    variable columns
    return [read_file $path $columns {slew load kit acm}]
}

proc ::lacet::acmcell::read_capacitance {path} {
    return [read_file $path {cell pin edge kit acm} {kit acm}]
}

# Error of one entry: in %, in ps, and over the bound of 10 % or 4 ps
proc ::lacet::acmcell::error {kitValue acmValue} {
    variable rel
    variable abs
    set difference [expr {$acmValue - $kitValue}]
    set pct [expr {$kitValue != 0 ? 100.0 * $difference / abs($kitValue) : Inf}]
    set ratio [expr {abs($difference) / max($rel * abs($kitValue), $abs)}]
    return [dict create pct $pct ps [expr {1e3 * $difference}] ratio $ratio]
}

# Study of the rows: per cell and class (timing type and table) the worst
# entry over the bound, the median error, and the median error at each load
# of the grid, {load median} from the lightest; per cell the worst ratio over
# every entry
proc ::lacet::acmcell::study {rows} {
    set classes [dict create]
    foreach row $rows {
        set class "[dict get $row timing_type] [dict get $row quantity]"
        set error [error [dict get $row kit] [dict get $row acm]]
        dict lappend classes [dict get $row cell] [list $class $error $row]
    }
    set result [dict create]
    dict for {cell entries} $classes {
        set byClass [dict create]
        foreach entry $entries {
            lassign $entry class error row
            dict lappend byClass $class [list $error $row]
        }
        set summary [dict create]
        set cellWorst {}
        dict for {class items} $byClass {
            set worst {}
            set pcts {}
            set byLoad [dict create]
            foreach item $items {
                lassign $item error row
                lappend pcts [expr {abs([dict get $error pct])}]
                if {$worst eq "" || [dict get $error ratio] > [dict get [lindex $worst 0] ratio]} {
                    set worst $item
                }
                dict lappend byLoad [dict get $row load] [expr {abs([dict get $error pct])}]
            }
            set loadMedians [lmap load [lsort -real [dict keys $byLoad]] {
                list $load [::lacet::figures::median [dict get $byLoad $load]]
            }]
            dict set summary $class [dict create worst [lindex $worst 0] worst_row [lindex $worst 1] \
                median_pct [::lacet::figures::median $pcts] load_medians $loadMedians entries [llength $items]]
            if {$cellWorst eq "" || [dict get [lindex $worst 0] ratio] > [dict get $cellWorst ratio]} {
                set cellWorst [lindex $worst 0]
                set cellWorstRow [lindex $worst 1]
            }
        }
        dict set result $cell [dict create classes $summary worst $cellWorst worst_row $cellWorstRow]
    }
    return $result
}
