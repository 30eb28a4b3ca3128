# Liberty and LEF reader

namespace eval ::lacet::libread {
    # path -> {stamp text cells}
    variable cache [dict create]

    variable token_pattern {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}

    variable header_keys {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
        capacitive_load_unit delay_model default_operating_conditions operating_conditions
        voltage_map nom_process nom_temperature nom_voltage
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library default_max_transition
    }
    variable number_keys {
        nom_process nom_temperature nom_voltage
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library default_max_transition
    }
}

# Read a file once and keep its text until it changes
proc ::lacet::libread::load {path} {
    variable cache
    set key [file normalize $path]
    if {![file readable $path]} {
        ::lacet::fail $path file "cannot be read"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $cache $key] && [dict get $cache $key stamp] eq $stamp} {
        return [dict get $cache $key]
    }
    set entry [dict create stamp $stamp text [::lacet::read_text $path]]
    dict set cache $key $entry
    return $entry
}

proc ::lacet::libread::line_of {text offset} {
    return [expr {[regexp -all \n [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# Split text into tokens, dropping comments and keeping each token's offset
proc ::lacet::libread::tokenize {text first last} {
    variable token_pattern
    set slice [string range $text $first $last]
    set tokens {}
    set offsets {}
    foreach span [regexp -all -inline -indices -- $token_pattern $slice] {
        lassign $span start end
        set token [string range $slice $start $end]
        if {[string match /\\** $token]} {
            continue
        }
        lappend tokens $token
        lappend offsets [expr {$first + $start}]
    }
    return [list $tokens $offsets]
}

# Strip the quotes and any line continuations inside them
proc ::lacet::libread::unquote {token} {
    if {[string index $token 0] eq "\"" && [string index $token end] eq "\""} {
        return [regsub -all {\\\r?\n} [string range $token 1 end-1] ""]
    }
    return $token
}

# Parse statements up to a closing brace or the end of the tokens
#
# Each statement becomes {attribute NAME VALUE OFFSET}, {complex NAME ARGS OFFSET}
# or {group NAME ARGS BODY OFFSET}. The parse stops in front of a closing brace,
# so the caller decides whether that brace belongs to it.
proc ::lacet::libread::parse_body {state indexName} {
    upvar 1 $indexName index
    lassign $state path item text tokens offsets
    set count [llength $tokens]
    set statements {}
    while {$index < $count} {
        set name [lindex $tokens $index]
        if {$name eq "\}"} {
            break
        }
        set offset [lindex $offsets $index]
        if {[string first [string index $name 0] "{}();:,\"\\"] >= 0} {
            ::lacet::fail $path $item "unexpected '$name' on line [line_of $text $offset]"
        }
        incr index
        set next [lindex $tokens $index]

        # Read a simple attribute
        if {$next eq ":"} {
            incr index
            if {$index >= $count || [lindex $tokens $index] in {\{ \} ; ( ) , :}} {
                ::lacet::fail $path $item "attribute $name on line [line_of $text $offset] has no value"
            }
            set value [unquote [lindex $tokens $index]]
            incr index
            if {[lindex $tokens $index] eq ";"} {
                incr index
            }
            lappend statements [list attribute $name $value $offset]
            continue
        }

        if {$next ne "("} {
            ::lacet::fail $path $item "expected ':' or '(' after $name on line [line_of $text $offset]"
        }

        # Collect the arguments, skipping line continuations
        incr index
        set arguments {}
        while {1} {
            if {$index >= $count} {
                ::lacet::fail $path $item "'(' after $name on line [line_of $text $offset] is not closed"
            }
            set token [lindex $tokens $index]
            incr index
            if {$token eq ")"} {
                break
            }
            if {$token in {, \\}} {
                continue
            }
            if {[string first [string index $token 0] "{}(;:"] >= 0} {
                set where [line_of $text [lindex $offsets $index-1]]
                ::lacet::fail $path $item "unexpected '$token' in the arguments of $name on line $where"
            }
            lappend arguments [unquote $token]
        }

        # Read a group body or end a complex attribute
        if {[lindex $tokens $index] eq "\{"} {
            incr index
            set body [parse_body $state index]
            if {$index >= $count} {
                ::lacet::fail $path $item "unbalanced brace: group $name opened on line [line_of $text $offset] is not closed"
            }
            incr index
            lappend statements [list group $name $arguments $body $offset]
        } else {
            if {[lindex $tokens $index] eq ";"} {
                incr index
            }
            lappend statements [list complex $name $arguments $offset]
        }
    }
    return $statements
}

proc ::lacet::libread::parse_number {path item value} {
    return [::lacet::number $path $item [string trim $value]]
}

# Return the library attributes that precede the first cell
proc ::lacet::libread::header {path} {
    variable header_keys
    variable number_keys
    set text [dict get [load $path] text]

    # Cut the text in front of the first cell
    set last [expr {[string length $text] - 1}]
    if {[regexp -indices -- {(?:^|\n)[ \t]*cell[ \t]*\(} $text span]} {
        set last [lindex $span 0]
    }
    lassign [tokenize $text 0 $last] tokens offsets
    set state [list $path header $text $tokens $offsets]

    # Open the library group
    if {[lrange $tokens 0 1] ne {library (}} {
        ::lacet::fail $path library "file does not start with a library group"
    }
    set index [lsearch -exact $tokens \{]
    if {$index < 0 || [lindex $tokens $index-1] ne ")"} {
        ::lacet::fail $path library "library group has no body"
    }
    incr index
    set statements [parse_body $state index]
    if {$index < [llength $tokens]} {
        set line [line_of $text [lindex $offsets $index]]
        ::lacet::fail $path header "unbalanced brace: '\}' on line $line closes the library before any cell"
    }

    # Collect the wanted attributes
    set header [dict create]
    set conditions [dict create]
    set voltages [dict create]
    foreach statement $statements {
        lassign $statement kind name
        switch -- $kind {
            attribute {
                if {$name in $header_keys} {
                    dict set header $name [lindex $statement 2]
                }
            }
            complex {
                set arguments [lindex $statement 2]
                if {$name eq "capacitive_load_unit"} {
                    if {[llength $arguments] != 2} {
                        ::lacet::fail $path $name "expects a number and a unit, not '[join $arguments ,]'"
                    }
                    lassign $arguments scale unit
                    dict set header $name [list [parse_number $path $name $scale] [string trim $unit]]
                } elseif {$name eq "voltage_map"} {
                    if {[llength $arguments] != 2} {
                        ::lacet::fail $path $name "expects a name and a voltage, not '[join $arguments ,]'"
                    }
                    lassign $arguments supply voltage
                    set supply [string trim $supply]
                    dict set voltages $supply [parse_number $path "voltage_map $supply" $voltage]
                }
            }
            group {
                if {$name eq "operating_conditions"} {
                    set condition [string trim [lindex $statement 2 0]]
                    dict set conditions $condition [operating_condition $path $condition [lindex $statement 3]]
                }
            }
        }
    }
    if {[dict size $conditions]} {
        dict set header operating_conditions $conditions
    }
    if {[dict size $voltages]} {
        dict set header voltage_map $voltages
    }

    # Check and convert the values
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            ::lacet::fail $path $key "missing from the library header"
        }
    }
    foreach key $number_keys {
        dict set header $key [parse_number $path $key [dict get $header $key]]
    }
    set default [dict get $header default_operating_conditions]
    if {![dict exists $conditions $default]} {
        ::lacet::fail $path default_operating_conditions "names no operating_conditions group: '$default'"
    }

    set result [dict create]
    foreach key $header_keys {
        dict set result $key [dict get $header $key]
    }
    return $result
}

proc ::lacet::libread::operating_condition {path condition statements} {
    set values [dict create]
    foreach statement $statements {
        lassign $statement kind name value
        if {$kind eq "attribute" && $name in {voltage process temperature tree_type}} {
            dict set values $name $value
        }
    }
    set result [dict create]
    foreach key {voltage process temperature tree_type} {
        set item "operating_conditions $condition $key"
        if {![dict exists $values $key]} {
            ::lacet::fail $path $item "missing"
        }
        set value [dict get $values $key]
        if {$key ne "tree_type"} {
            set value [parse_number $path $item $value]
        }
        dict set result $key $value
    }
    return $result
}

# Index the cell groups of a Liberty file by name and offset
proc ::lacet::libread::cells {path} {
    variable cache
    set entry [load $path]
    if {[dict exists $entry cells]} {
        return [dict get $entry cells]
    }
    set text [dict get $entry text]
    set starts {}
    set names {}
    foreach {span nameSpan} [regexp -all -inline -indices -- \
            {(?:^|\n)[ \t]*cell[ \t]*\(\s*"?([^")\s]*)"?\s*\)} $text] {
        lappend starts [expr {[lindex $span 0] + ([string index $text [lindex $span 0]] eq "\n")}]
        lappend names [string range $text {*}$nameSpan]
    }
    set cells [dict create]
    foreach name $names start $starts end [lrange $starts 1 end] {
        if {$end eq ""} {
            set end [string length $text]
        }
        if {![dict exists $cells $name]} {
            dict set cells $name [list $start [expr {$end - 1}]]
        }
    }
    dict set cache [file normalize $path] cells $cells
    return $cells
}

# Find a cell by full name or by the part after the library prefix
proc ::lacet::libread::find_cell {path cell} {
    set cells [cells $path]
    if {[dict exists $cells $cell]} {
        return $cell
    }
    set found [lsearch -all -inline -glob [dict keys $cells] *__$cell]
    if {[llength $found] == 1} {
        return [lindex $found 0]
    }
    if {[llength $found] > 1} {
        ::lacet::fail $path $cell "short name matches several cells: [join $found {, }]"
    }
    ::lacet::fail $path $cell "no such cell in the library"
}

# Parse one cell group and nothing else
proc ::lacet::libread::cell_group {path cell} {
    set name [find_cell $path $cell]
    set entry [load $path]
    set text [dict get $entry text]
    lassign [dict get [cells $path] $name] first last
    lassign [tokenize $text $first $last] tokens offsets
    set state [list $path $name $text $tokens $offsets]

    set index 0
    set statements [parse_body $state index]
    set count [llength $tokens]
    set group [lindex $statements 0]
    if {[lindex $group 0] ne "group" || [lindex $group 1] ne "cell"} {
        ::lacet::fail $path $name "cell group cannot be read"
    }

    # A stray closing brace shows up in front of the next cell, and only
    # the last cell may be followed by the one that closes the library.
    set atEnd [expr {$last + 1 >= [string length $text]}]
    if {$index < $count && !($atEnd && $index == $count - 1)} {
        set line [line_of $text [lindex $offsets $index]]
        ::lacet::fail $path $name "unbalanced brace: '\}' on line $line closes nothing"
    }
    if {$atEnd && $index == $count} {
        ::lacet::fail $path $name "unbalanced brace: the library group is not closed"
    }
    return [lindex $group 3]
}

proc ::lacet::libread::attributes {statements} {
    set values [dict create]
    foreach statement $statements {
        lassign $statement kind name value
        if {$kind eq "attribute" && ![dict exists $values $name]} {
            dict set values $name $value
        }
    }
    return $values
}

proc ::lacet::libread::index_list {path item arguments} {
    set values {}
    foreach value [split [join $arguments ,] ,] {
        lappend values [parse_number $path $item $value]
    }
    return $values
}

# Return the index grids of every timing arc of a cell's outputs
proc ::lacet::libread::grids {path cell} {
    set name [find_cell $path $cell]
    set grids [dict create]
    foreach pinStatement [cell_group $path $name] {
        lassign $pinStatement kind type pins body
        if {$kind ne "group" || $type ne "pin"} {
            continue
        }
        set pinAttributes [attributes $body]
        if {![dict exists $pinAttributes direction]
                || [dict get $pinAttributes direction] ni {output inout}} {
            continue
        }

        foreach pin $pins {
            set pin [string trim $pin]

            # Read the pin limits
            set limits [dict create]
            foreach key {max_transition max_capacitance} {
                if {[dict exists $pinAttributes $key]} {
                    dict set limits $key [parse_number $path "$name pin $pin $key" [dict get $pinAttributes $key]]
                }
            }

            foreach timing $body {
                lassign $timing kind type - timingBody offset
                if {$kind ne "group" || $type ne "timing"} {
                    continue
                }
                set timingAttributes [attributes $timingBody]
                if {![dict exists $timingAttributes related_pin]} {
                    set line [line_of [dict get [load $path] text] $offset]
                    ::lacet::fail $path "$name pin $pin timing on line $line" "has no related_pin"
                }
                set timingType combinational
                if {[dict exists $timingAttributes timing_type]} {
                    set timingType [dict get $timingAttributes timing_type]
                }
                set timingSense non_unate
                if {[dict exists $timingAttributes timing_sense]} {
                    set timingSense [dict get $timingAttributes timing_sense]
                }

                # Take the delay table, cell_rise ahead of cell_fall
                set tables [dict create]
                foreach table $timingBody {
                    lassign $table tableKind tableType - tableBody
                    if {$tableKind eq "group" && $tableType in {cell_rise cell_fall}
                            && ![dict exists $tables $tableType]} {
                        dict set tables $tableType $tableBody
                    }
                }

                # Pass over a scalar table, which has no index
                set tableType ""
                foreach candidate {cell_rise cell_fall} {
                    if {[dict exists $tables $candidate]
                            && [lsearch -exact -index 1 [dict get $tables $candidate] index_1] >= 0} {
                        set tableType $candidate
                        break
                    }
                }

                foreach related [split [string trim [dict get $timingAttributes related_pin]]] {
                    if {$related eq ""} {
                        continue
                    }
                    set key [list $pin $related $timingType $timingSense]
                    if {[dict exists $grids $key]} {
                        continue
                    }

                    # Read the indices, left empty when both tables are scalar
                    set grid [dict create index_1 {} index_2 {}]
                    if {$tableType ne ""} {
                        foreach statement [dict get $tables $tableType] {
                            lassign $statement statementKind indexName arguments
                            if {$statementKind eq "complex" && $indexName in {index_1 index_2}} {
                                set item "$name pin $pin related_pin $related $timingType $tableType $indexName"
                                dict set grid $indexName [index_list $path $item $arguments]
                            }
                        }
                    }
                    dict set grids $key [dict merge $grid $limits]
                }
            }
        }
    }
    return $grids
}

# Return a macro's area from its LEF SIZE
proc ::lacet::libread::lef_area {path cell} {
    set text [dict get [load $path] text]

    # Find the macro by full or short name
    set pattern {(?:^|\n)[ \t]*MACRO[ \t]+([^\s;]+)}
    set macro ""
    set start -1
    set found {}
    foreach {span nameSpan} [regexp -all -inline -indices -- $pattern $text] {
        set candidate [string range $text {*}$nameSpan]
        if {$candidate eq $cell} {
            set macro $candidate
            set start [lindex $span 1]
            break
        }
        if {[string match *__$cell $candidate]} {
            lappend found $candidate [lindex $span 1]
        }
    }
    if {$macro eq ""} {
        if {[llength $found] == 2} {
            lassign $found macro start
        } elseif {[llength $found] > 2} {
            ::lacet::fail $path $cell "short name matches several macros"
        } else {
            ::lacet::fail $path $cell "no such MACRO in the LEF"
        }
    }

    # Read SIZE inside the macro, stopping at its END or the next MACRO
    set end [string length $text]
    foreach marker [list "END $macro" "\nMACRO "] {
        set at [string first $marker $text $start]
        if {$at >= 0 && $at < $end} {
            set end $at
        }
    }
    set body [string range $text $start $end]
    if {![regexp -line -- {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        ::lacet::fail $path $macro "MACRO has no SIZE"
    }
    set width [::lacet::number $path "$macro SIZE width" $width]
    set height [::lacet::number $path "$macro SIZE height" $height]

    # Round to 1e-6 um^2 to drop binary noise from the product
    return [expr {round($width * $height * 1e6) / 1e6}]
}
