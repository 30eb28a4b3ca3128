# Device set

# The procedures below call ::set, because the set procedure of this
# namespace hides the Tcl command inside it
namespace eval ::lacet::devices {
    variable datasheet {
        nfet_01v8      {0.15 4} 1.8
        nfet_01v8_lvt  {0.15 4} 1.8
        pfet_01v8      {0.15 4} 1.8
        pfet_01v8_hvt  {0.15 4} 1.8
        nfet_g5v0d10v5 {0.5 4}  5.0
    }
    variable datasheetWidth 1
    variable datasheetTemperature 27
    variable cells {
        inv_1 nand2_1 a21oi_2 nor3_1 mux2i_1 xnor2_1 ebufn_2 buf_8
    }
    variable cellTemperature 25
    variable cellSupply 1.8
}

# Write a size or temperature for a name: 0.15 as 0p15, 4.0 as 4, -40 as m40
proc ::lacet::devices::word {item value} {
    if {![string is double -strict $value]} {
        ::lacet::fail device $item "not a number: '$value'"
    }
    ::set text [format %.6f $value]
    if {$value != 0 && abs($text - $value) > 1e-9 * abs($value)} {
        ::lacet::fail device $item "$value needs more than six decimals"
    }
    ::set text [string trimright [string trimright $text 0] .]
    if {$text in {-0 ""}} {
        ::set text 0
    }
    return [string map {. p - m} $text]
}

proc ::lacet::devices::name {flavour l w temp} {
    ::lacet::netlist::channel $flavour
    foreach {item value} [list l $l w $w] {
        if {![string is double -strict $value] || $value <= 0} {
            ::lacet::fail device "$flavour $item" "must be a positive number, not '$value'"
        }
    }
    return ${flavour}_l[word l $l]_w[word w $w]_t[word temp $temp]
}

# Read a name back into flavour, L, W and temperature
proc ::lacet::devices::parse {name} {
    ::set size {[0-9]+(?:p[0-9]+)?}
    if {![regexp "^(\[a-z0-9_\]+)_l($size)_w($size)_t(m?$size)\$" $name -> flavour l w temp]
            || [::lacet::netlist::lookup sky130_fd_pr__$flavour] eq ""} {
        ::lacet::fail device $name "not a device name (FLAVOUR_lL_wW_tT)"
    }
    ::set values [lmap text [list $l $w $temp] {
        expr {double([string map {p . m -} $text])}
    }]
    lassign $values l w temp

    # Reject spellings that the name procedure would not write, such as l0p150
    if {$l <= 0 || $w <= 0 || [catch {name $flavour $l $w $temp} canonical]
            || $canonical ne $name} {
        ::lacet::fail device $name "not a device name (FLAVOUR_lL_wW_tT)"
    }
    return [dict create flavour $flavour l $l w $w temp $temp]
}

proc ::lacet::devices::make {group flavour l w temp vdd} {
    return [dict create name [name $flavour $l $w $temp] flavour $flavour \
        type [::lacet::netlist::channel $flavour] l $l w $w temp $temp vdd $vdd group $group]
}

# Read the transistors of the cell group from the kit netlist
proc ::lacet::devices::cell_transistors {} {
    variable cells
    variable cellTemperature
    ::set spice [::lacet::kit::path spice]
    ::set result {}
    foreach cell $cells {
        ::set data [::lacet::netlist::read_cell $spice $cell]
        foreach transistor [dict get $data devices] {
            lappend result [list [dict get $data name] \
                [name [dict get $transistor flavour] [dict get $transistor l] \
                    [dict get $transistor w] $cellTemperature] \
                [dict get $transistor flavour] [dict get $transistor l] [dict get $transistor w]]
        }
    }
    return $result
}

proc ::lacet::devices::set {} {
    variable datasheet
    variable datasheetWidth
    variable datasheetTemperature
    variable cellTemperature
    variable cellSupply
    ::set devices [dict create]

    # Add the datasheet group
    foreach {flavour lengths vdd} $datasheet {
        foreach l $lengths {
            ::set device [make datasheet $flavour $l $datasheetWidth $datasheetTemperature $vdd]
            dict set devices [dict get $device name] $device
        }
    }

    # Add every distinct transistor of the cells
    foreach transistor [cell_transistors] {
        lassign $transistor cell name flavour l w
        if {![dict exists $devices $name]} {
            dict set devices $name [make cell $flavour $l $w $cellTemperature $cellSupply]
        }
    }

    ::set result [dict values $devices]
    return [lsort -command order $result]
}

proc ::lacet::devices::order {first second} {
    ::set byGroup [string compare [dict get $first group] [dict get $second group]]
    if {$byGroup != 0} {
        return $byGroup
    }
    return [string compare [dict get $first name] [dict get $second name]]
}

# List the cells whose netlists hold a transistor of this device
proc ::lacet::devices::cells_using {deviceName} {
    parse $deviceName
    ::set result {}
    foreach transistor [cell_transistors] {
        lassign $transistor cell name
        if {$name eq $deviceName && $cell ni $result} {
            lappend result $cell
        }
    }
    return $result
}

# Give the device dicts for a list of names, or the whole set
proc ::lacet::devices::select {names} {
    ::set all [set]
    if {[llength $names] == 0} {
        return $all
    }
    ::set result {}
    foreach name $names {
        parse $name
        ::set match {}
        foreach device $all {
            if {[dict get $device name] eq $name} {
                ::set match $device
            }
        }
        if {$match eq ""} {
            ::lacet::fail device $name "is not in the device set (`lacet devices` lists it)"
        }
        lappend result $match
    }
    return $result
}
