# Deliberate test bug: this script plants a fault for signoff's fault run
# and for the tests. It doubles the length of one series pfet of a cell in
# its netlist copy under build/netlists and rebuilds the kit library from
# that copy, so the written arcs no longer match the kit netlist. Nothing in
# lib/ or bin/ calls it.
#
#   tclsh tests/faults/series_pfet.tcl CELL
#
# Sourced with no arguments (as the tests do), it only defines its procs.

namespace eval ::lacet::fault {}

# Write a length in the kit style, so 0.3 becomes 300000u
proc ::lacet::fault::spice_length {micrometres} {
    set scaled [expr {$micrometres * 1e6}]
    if {abs($scaled - round($scaled)) < 1e-6 * abs($scaled)} {
        return "[format %lld [expr {round($scaled)}]]u"
    }
    return "[format %.12g $scaled]u"
}

proc ::lacet::fault::double_length {cell deviceName} {
    set name [dict get $cell name]
    set file [dict get $cell file]

    # Update the device list
    set devices {}
    set found {}
    foreach device [dict get $cell devices] {
        if {[dict get $device name] eq $deviceName} {
            dict set device l [expr {2.0 * [dict get $device l]}]
            set found $device
        }
        lappend devices $device
    }
    if {$found eq ""} {
        ::lacet::fail $file "$name $deviceName" "no such transistor in the cell"
    }
    set length [spice_length [dict get $found l]]

    # Rewrite the l= token of that device, which may sit on a continuation line
    set lines [split [string trimright [dict get $cell text] \n] \n]
    set inside 0
    set done 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string index $line 0] ne "+"} {
            set inside [expr {[lindex [regexp -all -inline {\S+} $line] 0] eq $deviceName}]
        }
        if {!$inside} {
            continue
        }
        set replaced [regsub -nocase {(^|\s)(l=)\S+} $line "\\1\\2$length" line]
        if {$replaced} {
            lset lines $index $line
            set done 1
            break
        }
    }
    if {!$done} {
        ::lacet::fail $file "$name $deviceName" "no l= found in the subcircuit text"
    }

    dict set cell devices $devices
    dict set cell text "[join $lines \n]\n"
    return $cell
}

# Series pfets: p devices with neither end on a supply
proc ::lacet::fault::series_pfets {data} {
    set found {}
    foreach device [dict get $data devices] {
        if {[dict get $device type] ne "p"} continue
        if {[dict get $device drain] in {VPWR VGND} || [dict get $device source] in {VPWR VGND}} continue
        lappend found [dict get $device name]
    }
    return $found
}

# Double one series pfet length in the netlist copy and rebuild the kit library from it
proc ::lacet::fault::series_pfet {cell} {
    set data [::lacet::char::prepare $cell]
    set series [series_pfets $data]
    if {[llength $series] == 0} {
        ::lacet::fail [dict get $data file] $cell "has no series pfet whose ends are both internal"
    }
    set device [lindex $series 0]
    set changed [double_length $data $device]
    ::lacet::netlist::write_copy $changed [dict get $data copy]
    ::lacet::progress "planted: [dict get $data name] $device length doubled in [dict get $data copy]"
    set datas [dict create]
    foreach name $::lacet::bench::kit_cells {
        if {$name eq [dict get $data name]} {
            dict set datas $name [::lacet::char::reload [dict replace $changed copy [dict get $data copy]]]
        } else {
            dict set datas $name [::lacet::char::prepare $name]
        }
    }
    ::lacet::bench::kit $datas
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set here [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set ::auto_path [linsert $::auto_path 0 [file join $here lib]]
    package require lacet
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tests/faults/series_pfet.tcl CELL"
        exit 2
    }
    try {
        ::lacet::fault::series_pfet [lindex $::argv 0]
    } on error {message} {
        puts stderr "series_pfet: $message"
        exit 1
    }
}
