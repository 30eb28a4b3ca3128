# Liberty writer

namespace eval ::lacet::liberty {}

proc ::lacet::liberty::number {value} {
    return [format %.7f $value]
}

proc ::lacet::liberty::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc ::lacet::liberty::table_lines {kind chain quantity indent} {
    set index1 [dict get $chain index_1]
    set index2 [dict get $chain index_2]
    set pad [string repeat " " $indent]
    lappend lines "$pad$kind (\"del_[llength $index1]_[llength $index2]\") \{"
    lappend lines "$pad    index_1([quoted_list $index1]);"
    lappend lines "$pad    index_2([quoted_list $index2]);"
    set rows [lmap row [dict get $chain $quantity] {quoted_list $row}]
    lappend lines "$pad    values([join $rows ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return $lines
}

# Pin limits of a cell: each input's max_transition is the last input slew
# and each output's max_capacitance the last load of the tables that the pin
# takes part in, the least over those tables, so that no table of the cell is
# read past its grid. Returns {inputs {PIN VALUE ...} outputs {PIN VALUE ...}}.
proc ::lacet::liberty::limits {chains} {
    set limits [dict create inputs [dict create] outputs [dict create]]
    foreach chain $chains {
        foreach {side pin index} [list inputs [dict get $chain related_pin] index_1 \
                outputs [dict get $chain pin] index_2] {
            set last [lindex [dict get $chain $index] end]
            if {![string is double -strict $last]} {
                ::lacet::fail liberty "$pin $index" "no last index value in '[dict get $chain $index]'"
            }
            if {![dict exists $limits $side $pin] || $last < [dict get $limits $side $pin]} {
                dict set limits $side $pin $last
            }
        }
    }
    return $limits
}

# Group chains into timing groups, keyed as the kit's grids are
proc ::lacet::liberty::groups {chains} {
    set groups [dict create]
    foreach chain $chains {
        set key [list [dict get $chain pin] [dict get $chain related_pin] \
            [dict get $chain timing_type] [dict get $chain timing_sense]]
        dict set groups $key [::lacet::edge_word [dict get $chain output]] $chain
    }
    return $groups
}

proc ::lacet::liberty::header_lines {name header} {
    set lines [list "library (\"$name\") \{"]
    lappend lines "    technology (cmos);" "    delay_model : table_lookup;"
    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        lappend lines "    $key : \"[dict get $header $key]\";"
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    lappend lines "    capacitive_load_unit ($scale, $unit);"
    foreach key {nom_process nom_temperature nom_voltage
            input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
            slew_derate_from_library default_max_transition} {
        lappend lines "    $key : [dict get $header $key];"
    }
    dict for {voltage value} [dict get $header voltage_map] {
        lappend lines "    voltage_map (\"$voltage\", $value);"
    }
    set conditions [dict get $header default_operating_conditions]
    lappend lines "    default_operating_conditions : \"$conditions\";"
    dict for {condition values} [dict get $header operating_conditions] {
        lappend lines "    operating_conditions (\"$condition\") \{"
        dict for {key value} $values {
            if {$key eq "tree_type"} {
                lappend lines "        $key : \"$value\";"
            } else {
                lappend lines "        $key : $value;"
            }
        }
        lappend lines "    \}"
    }
    return $lines
}

proc ::lacet::liberty::template_lines {library} {
    set shapes [dict create]
    dict for {name cell} [dict get $library cells] {
        foreach chain [dict get $cell chains] {
            dict set shapes "[llength [dict get $chain index_1]] [llength [dict get $chain index_2]]" 1
        }
    }
    set lines {}
    foreach shape [lsort -dictionary [dict keys $shapes]] {
        lassign $shape rows columns
        lappend lines "    lu_table_template (\"del_${rows}_$columns\") \{" \
            "        variable_1 : input_net_transition;" \
            "        variable_2 : total_output_net_capacitance;" \
            "        index_1(\"[join [lmap k [::lacet::iota $rows] {expr {$k + 1}}] {, }]\");" \
            "        index_2(\"[join [lmap k [::lacet::iota $columns] {expr {$k + 1}}] {, }]\");" \
            "    \}"
    }
    return $lines
}

proc ::lacet::liberty::cell_lines {name cell} {
    set data [dict get $cell data]
    set pins [dict get $data pins]
    set lines [list "    cell (\"$name\") \{" "        area : [format %.4f [dict get $cell area]];"]
    foreach {pg type voltage} {VGND primary_ground VGND VNB pwell VNB VPB nwell VPB VPWR primary_power VPWR} {
        if {$pg ni [dict get $data ports]} continue
        lappend lines "        pg_pin (\"$pg\") \{" "            pg_type : $type;" \
            "            voltage_name : \"$voltage\";" "        \}"
    }

    # Input pins with their capacitance and slew limit
    set limits [limits [dict get $cell chains]]
    foreach pin [dict get $pins inputs] {
        set rise [dict get $cell capacitance $pin rise]
        set fall [dict get $cell capacitance $pin fall]
        if {![dict exists $limits inputs $pin]} {
            ::lacet::fail liberty "$name $pin" "no timing table relates to this input, so it has no max_transition"
        }
        lappend lines "        pin (\"$pin\") \{" "            direction : input;" \
            "            capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "            max_transition : [number [dict get $limits inputs $pin]];" \
            "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" \
            "        \}"
    }

    # Output pins with their timing groups
    set groups [groups [dict get $cell chains]]
    foreach pin [dict get $pins outputs] {
        set logic [dict get $data logic $pin]
        lappend lines "        pin (\"$pin\") \{" "            direction : output;"
        if {[dict exists $data own $pin]} {
            lappend lines "            capacitance : [number [dict get $data own $pin]];"
        }
        if {![dict exists $limits outputs $pin]} {
            ::lacet::fail liberty "$name $pin" "no timing table drives this output, so it has no max_capacitance"
        }
        lappend lines "            max_capacitance : [number [dict get $limits outputs $pin]];"
        lappend lines "            function : \"[dict get $logic function]\";"
        if {[dict get $logic three_state] ne ""} {
            lappend lines "            three_state : \"[dict get $logic three_state]\";"
        }
        lappend lines "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"
        dict for {key edges} $groups {
            lassign $key output related type sense
            if {$output ne $pin} continue
            lappend lines "            timing () \{" "                related_pin : \"$related\";" \
                "                timing_sense : $sense;" "                timing_type : $type;"
            foreach edge {rise fall} {
                if {![dict exists $edges $edge]} continue
                set chain [dict get $edges $edge]
                lappend lines {*}[table_lines cell_$edge $chain delay 16]
                if {$type eq "three_state_disable"} {
                    lappend lines "                ${edge}_transition (\"scalar\") \{" \
                        "                    values(\"[number 0.0]\");" "                \}"
                } else {
                    lappend lines {*}[table_lines ${edge}_transition $chain slew 16]
                }
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# Write a library of characterised cells; leave out the cells named in skip
proc ::lacet::liberty::write {path name library {skip {}}} {
    set lines [list \
        "/* Generated by `make` (tclsh bin/lacet build kit) from lacet's own ngspice" \
        " * runs with the kit models; views/ holds a copy made by `make views`." \
        " * Edit the flow, not this file. */"]
    lappend lines {*}[header_lines $name [dict get $library header]]
    lappend lines {*}[template_lines $library]
    dict for {cell data} [dict get $library cells] {
        if {$cell in $skip} continue
        lappend lines {*}[cell_lines $cell $data]
    }
    lappend lines "\}"
    ::lacet::write_atomic $path "[join $lines \n]\n"
    return $path
}
