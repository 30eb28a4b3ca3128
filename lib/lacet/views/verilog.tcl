# Verilog and SDF views

namespace eval ::lacet::verilog {
    # Verilog's finest precision, so the written delays keep what the
    # Liberty tables resolve and a slip of a few fs still shows in Icarus
    variable precision 1fs
    variable instance dut
    variable exponents {s 0 ms -3 us -6 ns -9 ps -12 fs -15}
    variable operators {| or & and ^ xor}
}

# Power of ten of a time such as 1ns or 100ps
proc ::lacet::verilog::exponent {path item text} {
    variable exponents
    if {![regexp {^(1|10|100)(s|ms|us|ns|ps|fs)$} $text -> scale unit]} {
        ::lacet::fail $path $item "not a time of 1, 10 or 100 s to fs: '$text'"
    }
    return [expr {[dict get $exponents $unit] + [string length $scale] - 1}]
}

# Time unit of a library and the decimals of a delay at the precision
proc ::lacet::verilog::timing {path} {
    variable precision
    set unit [dict get [::lacet::libread::header $path] time_unit]
    set digits [expr {[exponent $path time_unit $unit] - [exponent precision value $precision]}]
    if {$digits < 0} {
        ::lacet::fail $path time_unit "$unit is finer than the precision $precision"
    }
    return [dict create unit $unit precision $precision digits $digits]
}

proc ::lacet::verilog::number {path item value} {
    return [::lacet::number $path $item [string trim $value]]
}

# Read one delay table with its axes
proc ::lacet::verilog::table {path item statements} {
    set table [dict create]
    foreach statement $statements {
        lassign $statement kind name arguments
        if {$kind ne "complex"} continue
        switch -- $name {
            index_1 - index_2 {
                dict set table $name [::lacet::libread::index_list $path "$item $name" $arguments]
            }
            values {
                set rows {}
                set number 0
                foreach row $arguments {
                    lappend rows [lmap value [split $row ,] {number $path "$item values row $number" $value}]
                    incr number
                }
                dict set table values $rows
            }
        }
    }
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            ::lacet::fail $path $item "has no $key"
        }
    }

    # Hold the values to the axes
    set rows [dict get $table values]
    if {[llength $rows] != [llength [dict get $table index_1]]} {
        ::lacet::fail $path $item "has [llength $rows] value rows for [llength [dict get $table index_1]] slews"
    }
    set number 0
    foreach row $rows {
        if {[llength $row] != [llength [dict get $table index_2]]} {
            ::lacet::fail $path $item "values row $number has [llength $row] entries for [llength [dict get $table index_2]] loads"
        }
        incr number
    }
    return $table
}

# Read one timing group, its delay tables and its related pins
proc ::lacet::verilog::timing_group {path item statements} {
    set attributes [::lacet::libread::attributes $statements]
    if {![dict exists $attributes related_pin]} {
        ::lacet::fail $path $item "has no related_pin"
    }
    set group [dict create related [regexp -all -inline {\S+} [dict get $attributes related_pin]] \
        timing_type combinational timing_sense non_unate]
    foreach key {timing_type timing_sense} {
        if {[dict exists $attributes $key]} {
            dict set group $key [string trim [dict get $attributes $key]]
        }
    }
    set type [dict get $group timing_type]
    if {$type ni {combinational three_state_enable three_state_disable}} {
        ::lacet::fail $path $item "timing_type $type has no Verilog path"
    }
    set item "$item from [join [dict get $group related] { }] ($type)"
    foreach statement $statements {
        lassign $statement kind name - body
        if {$kind eq "group" && $name in {cell_rise cell_fall}} {
            if {[dict exists $group $name]} {
                ::lacet::fail $path $item "has two $name tables"
            }
            dict set group $name [table $path "$item $name" $body]
        }
    }
    foreach name {cell_rise cell_fall} {
        if {![dict exists $group $name]} {
            ::lacet::fail $path $item "has no $name table"
        }
    }
    return $group
}

# Read the pins, functions and delay tables of one cell
proc ::lacet::verilog::cell {path name} {
    set name [::lacet::libread::find_cell $path $name]
    set cell [dict create name $name power {} inputs {} capacitance [dict create] outputs [dict create]]
    foreach statement [::lacet::libread::cell_group $path $name] {
        lassign $statement kind type arguments body
        if {$kind ne "group"} continue
        if {$type eq "pg_pin"} {
            dict lappend cell power {*}[lmap pin $arguments {string trim $pin}]
            continue
        }
        if {$type ne "pin"} continue
        set attributes [::lacet::libread::attributes $body]
        foreach pin $arguments {
            set pin [string trim $pin]
            set item "$name pin $pin"
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
                ::lacet::fail $path $item "is not a plain Verilog name"
            }
            set direction [expr {[dict exists $attributes direction] ? [dict get $attributes direction] : ""}]
            switch -- $direction {
                input {
                    if {![dict exists $attributes capacitance]} {
                        ::lacet::fail $path $item "input has no capacitance"
                    }
                    dict lappend cell inputs $pin
                    dict set cell capacitance $pin [number $path "$item capacitance" [dict get $attributes capacitance]]
                }
                output {
                    if {![dict exists $attributes function]} {
                        ::lacet::fail $path $item "output has no function"
                    }
                    set output [dict create function [dict get $attributes function] three_state "" groups {}]
                    if {[dict exists $attributes three_state]} {
                        dict set output three_state [dict get $attributes three_state]
                    }
                    foreach timing $body {
                        lassign $timing timingKind timingType - timingBody offset
                        if {$timingKind ne "group" || $timingType ne "timing"} continue
                        set line [::lacet::libread::line_of [dict get [::lacet::libread::load $path] text] $offset]
                        dict lappend output groups [timing_group $path "$item timing on line $line" $timingBody]
                    }
                    dict set cell outputs $pin $output
                }
                default {
                    ::lacet::fail $path $item "direction '$direction' is not input or output"
                }
            }
        }
    }
    if {![llength [dict get $cell inputs]] || ![dict size [dict get $cell outputs]]} {
        ::lacet::fail $path $name "needs an input and an output pin"
    }

    # Parse the functions against the inputs
    dict for {pin output} [dict get $cell outputs] {
        foreach key {function three_state} {
            set text [dict get $output $key]
            if {$text eq ""} continue
            dict set cell outputs $pin ${key}_tree [parse $path "$name pin $pin $key" $text [dict get $cell inputs]]
        }
        foreach group [dict get $output groups] {
            foreach related [dict get $group related] {
                if {$related ni [dict get $cell inputs]} {
                    ::lacet::fail $path "$name pin $pin" "timing from $related, which is no input"
                }
            }
        }
    }
    return $cell
}

# Parse a Liberty function into a tree, with inversion binding first, then
# exclusive or, then and, then or
proc ::lacet::verilog::parse {path item text inputs} {
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01!&|^()]|\S} $text] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[01!&|^()])$} $token]} {
            ::lacet::fail $path $item "unknown operator '$token' in \"$text\""
        }
        lappend tokens $token
    }
    set position 0
    set tree [parse_level $path $item $text $tokens position 0 $inputs]
    if {$position != [llength $tokens]} {
        ::lacet::fail $path $item "unexpected '[lindex $tokens $position]' in \"$text\""
    }
    return $tree
}

proc ::lacet::verilog::parse_level {path item text tokens positionName level inputs} {
    variable operators
    upvar 1 $positionName position
    if {$level == 3} {
        return [parse_unary $path $item $text $tokens position $inputs]
    }
    set symbol [lindex [dict keys $operators] $level]
    set terms [list [parse_level $path $item $text $tokens position [expr {$level + 1}] $inputs]]
    while {[lindex $tokens $position] eq $symbol} {
        incr position
        lappend terms [parse_level $path $item $text $tokens position [expr {$level + 1}] $inputs]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [list [dict get $operators $symbol] {*}$terms]
}

proc ::lacet::verilog::parse_unary {path item text tokens positionName inputs} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [parse_unary $path $item $text $tokens position $inputs]]
    }
    if {$token eq "("} {
        set tree [parse_level $path $item $text $tokens position 0 $inputs]
        if {[lindex $tokens $position] ne ")"} {
            ::lacet::fail $path $item "unbalanced parentheses in \"$text\""
        }
        incr position
        return $tree
    }
    if {$token in {0 1}} {
        return [list constant $token]
    }
    if {$token ne "" && [regexp {^[A-Za-z_]} $token]} {
        if {$token ni $inputs} {
            ::lacet::fail $path $item "'$token' in \"$text\" is no input of the cell"
        }
        return [list pin $token]
    }
    if {$token eq ""} {
        ::lacet::fail $path $item "\"$text\" ends early"
    }
    ::lacet::fail $path $item "unexpected '$token' in \"$text\""
}

# Value of a tree for a dict of input levels
proc ::lacet::verilog::evaluate {tree levels} {
    set arguments [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        pin      { return [dict get $levels [lindex $tree 1]] }
        constant { return [lindex $tree 1] }
        not      { return [expr {![evaluate [lindex $tree 1] $levels]}] }
        and      { set operator & }
        or       { set operator | }
        xor      { set operator ^ }
    }
    set value [evaluate [lindex $arguments 0] $levels]
    foreach term [lrange $arguments 1 end] {
        set value [expr "$value $operator [evaluate $term $levels]"]
    }
    return $value
}

# Verilog text of a tree, every inner operation in parentheses
proc ::lacet::verilog::expression {tree {inner 0}} {
    switch -- [lindex $tree 0] {
        pin      { return [lindex $tree 1] }
        constant { return 1'b[lindex $tree 1] }
        not      { return "~[expression [lindex $tree 1] 1]" }
    }
    set symbol [dict get {and & or | xor ^} [lindex $tree 0]]
    set text [join [lmap term [lrange $tree 1 end] {expression $term 1}] " $symbol "]
    return [expr {$inner ? "($text)" : $text}]
}

# Output column over every input vector, first input as the most significant
# bit, with Z where the three-state condition holds
proc ::lacet::verilog::column {cell pin} {
    set inputs [dict get $cell inputs]
    set output [dict get $cell outputs $pin]
    set count [llength $inputs]
    set column {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set levels [dict create]
        foreach name $inputs bit [::lacet::logic::bits $index $count] {
            dict set levels $name $bit
        }
        if {[dict exists $output three_state_tree] && [evaluate [dict get $output three_state_tree] $levels]} {
            lappend column Z
        } else {
            lappend column [evaluate [dict get $output function_tree] $levels]
        }
    }
    return $column
}

# Sensitised arcs of every output, in the form that the chain builder reads
proc ::lacet::verilog::logic {cell} {
    set logic [dict create]
    dict for {pin output} [dict get $cell outputs] {
        dict set logic $pin [dict create function [dict get $output function] \
            three_state [dict get $output three_state] \
            arcs [::lacet::logic::arcs [dict get $cell inputs] [column $cell $pin]]]
    }
    return $logic
}

# Load of a cell's reference point, four times its largest input capacitance
proc ::lacet::verilog::reference_load {cell} {
    set largest 0.0
    dict for {pin capacitance} [dict get $cell capacitance] {
        set largest [expr {max($largest, $capacitance)}]
    }
    return [expr {4.0 * $largest}]
}

# Delays of each arc at its reference point. The slew is the third of the
# arc's cell_rise index, and cell_fall is read at the same slew, so both
# edges of an arc share one input ramp where refinement split their grids.
proc ::lacet::verilog::groups {path cell} {
    set load [reference_load $cell]
    set groups {}
    dict for {pin output} [dict get $cell outputs] {
        foreach group [dict get $output groups] {
            foreach related [dict get $group related] {
                set item "[dict get $cell name] $pin from $related"
                set slews [dict get $group cell_rise index_1]
                if {[llength $slews] < 3} {
                    ::lacet::fail $path $item "cell_rise has fewer than three slews, so the arc has no reference point"
                }
                set slew [lindex $slews 2]
                set entry [dict create output $pin related_pin $related slew $slew load $load \
                    timing_type [dict get $group timing_type] timing_sense [dict get $group timing_sense]]
                foreach name {cell_rise cell_fall} {
                    set table [dict get $group $name]
                    set delay [::lacet::table::interpolate [dict get $table index_1] [dict get $table index_2] \
                        [dict get $table values] $slew $load]
                    if {$delay <= 0.0} {
                        ::lacet::fail $path $item "$name is $delay at the reference point, which no simulator can take"
                    }
                    dict set entry $name $delay
                }
                lappend groups $entry
            }
        }
    }
    return $groups
}

# Path delays of a cell, each as {edge input output delays} with an empty edge
# for a full path
#
# An input that moves an output both ways has a positive_unate and a
# negative_unate group. It gets one edge-sensitive path per input edge, and
# the output edge then picks the group. A rising input with a rising output
# takes the positive group's cell_rise, with a falling output the negative
# group's cell_fall. Icarus ignores the polarity of +=> and -=> and drops an
# SDF COND without a word, so neither of those forms would carry both groups.
#
# An enable pin gets one path with Verilog's six values (01, 10, 0z, z1, 1z
# and z0). 0z and 1z are the disable group's cell_rise and cell_fall, z1 and
# z0 the enable group's. 01 and 10 never occur on that path and repeat z1 and z0.
proc ::lacet::verilog::paths {path cell} {
    set sorted [dict create]
    foreach group [groups $path $cell] {
        set key [list [dict get $group related_pin] [dict get $group output]]
        set kind [expr {[dict get $group timing_type] eq "combinational" ? "combinational" : "three_state"}]
        dict lappend sorted $key [dict replace $group kind $kind]
    }
    set paths {}
    dict for {key items} $sorted {
        lassign $key input output
        set item "[dict get $cell name] $output from $input"
        set kinds [lsort -unique [lmap group $items {dict get $group kind}]]
        if {[llength $kinds] > 1} {
            ::lacet::fail $path $item "has both combinational and three-state groups"
        }
        set by [dict create]
        foreach group $items {
            set name [expr {$kinds eq "combinational" ? [dict get $group timing_sense] : [dict get $group timing_type]}]
            if {[dict exists $by $name]} {
                ::lacet::fail $path $item "has two $name groups"
            }
            dict set by $name $group
        }
        set names [lsort [dict keys $by]]
        if {$kinds eq "three_state"} {
            if {$names ne {three_state_disable three_state_enable}} {
                ::lacet::fail $path $item "needs one three_state_enable and one three_state_disable group, not [join $names {, }]"
            }
            set enable [dict get $by three_state_enable]
            set disable [dict get $by three_state_disable]
            lappend paths [list "" $input $output [list \
                [dict get $enable cell_rise] [dict get $enable cell_fall] \
                [dict get $disable cell_rise] [dict get $enable cell_rise] \
                [dict get $disable cell_fall] [dict get $enable cell_fall]]]
        } elseif {[llength $names] == 1} {
            set group [dict get $by [lindex $names 0]]
            lappend paths [list "" $input $output [list [dict get $group cell_rise] [dict get $group cell_fall]]]
        } elseif {$names eq {negative_unate positive_unate}} {
            set positive [dict get $by positive_unate]
            set negative [dict get $by negative_unate]
            lappend paths [list posedge $input $output [list [dict get $positive cell_rise] [dict get $negative cell_fall]]]
            lappend paths [list negedge $input $output [list [dict get $negative cell_rise] [dict get $positive cell_fall]]]
        } else {
            ::lacet::fail $path $item "groups of senses [join $names {, }] cannot share one path"
        }
    }
    return $paths
}

proc ::lacet::verilog::format_delays {delays digits} {
    return [lmap delay $delays {format %.${digits}f $delay}]
}

# Write the module of one cell
proc ::lacet::verilog::module_text {path cell timing} {
    set name [dict get $cell name]
    set digits [dict get $timing digits]
    set load [reference_load $cell]
    lassign [dict get [::lacet::libread::header $path] capacitive_load_unit] scale unit
    set load [expr {$scale == 1 ? "[format %.7g $load] $unit" : "[format %.7g $load] x $scale $unit"}]
    set lines [list "// $name" \
        "// Written by lacet from [file tail [file dirname $path]]/[file tail $path]. The specify delays are the Liberty's" \
        "// at the third slew of each arc's cell_rise index and $load, four times the largest" \
        "// input capacitance." \
        "`timescale [dict get $timing unit]/[dict get $timing precision]" \
        "" "module $name ("]

    # List the ports, power pins only with USE_POWER_PINS
    set ports {}
    foreach pin [dict keys [dict get $cell outputs]] {
        lappend ports "output $pin"
    }
    foreach pin [dict get $cell inputs] {
        lappend ports "input $pin"
    }
    if {[llength [dict get $cell power]]} {
        lappend lines "`ifdef USE_POWER_PINS"
        foreach pin [dict get $cell power] {
            lappend lines "    input $pin,"
        }
        lappend lines "`endif"
    }
    lappend lines "    [join $ports ",\n    "]" ");" ""

    # Drive each output from its function
    dict for {pin output} [dict get $cell outputs] {
        set function [expression [dict get $output function_tree]]
        if {[dict exists $output three_state_tree]} {
            lappend lines "  bufif0 ($pin, $function, [expression [dict get $output three_state_tree]]);"
        } else {
            lappend lines "  assign $pin = $function;"
        }
    }

    # Give one path per arc
    lappend lines "" "  specify"
    foreach entry [paths $path $cell] {
        lassign $entry edge input output delays
        set values [join [format_delays $delays $digits] ", "]
        if {[llength $delays] == 6} {
            lappend lines "    // Delays of 01, 10, 0z, z1, 1z and z0, with 0z and 1z from the disable group"
        } elseif {$edge eq "posedge"} {
            lappend lines "    // $input moves $output both ways, so the output edge picks the Liberty group"
        }
        if {$edge eq ""} {
            lappend lines "    ($input => $output) = ($values);"
        } else {
            lappend lines "    ($edge $input => ($output : $input)) = ($values);"
        }
    }
    lappend lines "  endspecify" "endmodule"
    return "[join $lines \n]\n"
}

# Write the SDF of one instance of a cell
proc ::lacet::verilog::sdf_text {path cell timing} {
    variable instance
    set name [dict get $cell name]
    set header [::lacet::libread::header $path]
    set corner [dict get $header operating_conditions [dict get $header default_operating_conditions]]
    set lines [list "(DELAYFILE" "  (SDFVERSION \"3.0\")" "  (DESIGN \"$name\")" "  (PROGRAM \"lacet\")" \
        "  (DIVIDER /)" "  (VOLTAGE [dict get $corner voltage])" "  (TEMPERATURE [dict get $corner temperature])" \
        "  (TIMESCALE [dict get $timing unit])" "  (CELL" "    (CELLTYPE \"$name\")" "    (INSTANCE $instance)" \
        "    (DELAY" "      (ABSOLUTE"]
    foreach entry [paths $path $cell] {
        lassign $entry edge input output delays
        set port [expr {$edge eq "" ? $input : "($edge $input)"}]
        set values [join [lmap value [format_delays $delays [dict get $timing digits]] {string cat ( $value )}] " "]
        lappend lines "        (IOPATH $port $output $values)"
    }
    lappend lines "      )" "    )" "  )" ")"
    return "[join $lines \n]\n"
}

# Chain stages through the cells of a library, sensitised from the Liberty functions
proc ::lacet::verilog::stages {cells} {
    set library [dict create cells [dict create]]
    dict for {name cell} $cells {
        dict set library cells $name data [dict create logic [logic $cell]]
    }
    return [::lacet::path::stages $library]
}

# Input slew and output load of the chain, from the reference points of its
# first and its last cell
proc ::lacet::verilog::chain_point {cells stages} {
    set stage [lindex $stages 0]
    set first [dict get $cells [dict get $stage cell]]
    set last [dict get $cells [dict get [lindex $stages end] cell]]
    foreach group [dict get $first outputs [dict get $stage output] groups] {
        if {[dict get $stage input] in [dict get $group related]} {
            return [list [lindex [dict get $group cell_rise index_1] 2] [reference_load $last]]
        }
    }
    ::lacet::fail [dict get $stage cell] [dict get $stage input] "no timing group for the chain's first stage"
}

# Read every cell of a library
proc ::lacet::verilog::cells {path} {
    set cells [dict create]
    foreach name [dict keys [::lacet::libread::cells $path]] {
        dict set cells $name [cell $path $name]
    }
    if {![dict size $cells]} {
        ::lacet::fail $path cells "holds no cell"
    }
    return $cells
}

proc ::lacet::verilog::check_name {library} {
    if {![regexp {^[a-z][a-z0-9_]*$} $library]} {
        ::lacet::fail library $library "not a library name"
    }
}

# Write the cell modules, the chain and every SDF into a folder
proc ::lacet::verilog::stage {path folder} {
    set timing [timing $path]
    set cells [cells $path]
    dict for {name cell} $cells {
        ::lacet::write_atomic [file join $folder verilog $name.v] [module_text $path $cell $timing]
        ::lacet::write_atomic [file join $folder sdf $name.sdf] [sdf_text $path $cell $timing]
        ::lacet::progress "wrote $name.v and $name.sdf"
    }

    # Time the chain with OpenSTA at one slew and load and keep its SDF
    set stages [stages $cells]
    set chain [file join $folder verilog chain.v]
    ::lacet::write_atomic $chain [::lacet::path::verilog $stages]
    lassign [chain_point $cells $stages] slew load
    set sdf [file join $folder sdf chain.sdf]
    set run [::lacet::proof::opensta [file join $folder work] chain_sdf [list \
        "read_liberty [file normalize $path]" "read_verilog [file normalize $chain]" "link_design chain" \
        "set_input_transition $slew \[get_ports in\]" "set_load $load \[get_ports out\]" \
        "write_sdf -digits [dict get $timing digits] -no_timestamp -no_version [file normalize $sdf]"]]
    if {![dict get $run pass]} {
        ::lacet::fail $path "chain SDF" "OpenSTA did not write it cleanly: [::lacet::proof::problems $run]"
    }
    file delete -force [file join $folder work]
    ::lacet::progress "wrote chain.v and chain.sdf (OpenSTA at input slew $slew and load $load in the library's units)"
    return $cells
}

# Write the views of a library and replace the last ones only when all are written
proc ::lacet::verilog::build {library} {
    check_name $library
    set path [::lacet::build_dir lib $library tt.lib]
    set staging [::lacet::build_dir staging views$library[pid]]
    file delete -force $staging
    try {
        stage $path $staging
        foreach kind {verilog sdf} {
            set target [::lacet::build_dir $kind $library]
            file delete -force $target
            file mkdir [file dirname $target]
            file rename [file join $staging $kind] $target
        }
    } finally {
        file delete -force $staging
    }
    ::lacet::progress "wrote [::lacet::build_dir verilog $library] and [::lacet::build_dir sdf $library]"
}
