package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-devices-[pid]]
set nokit [file join $scratch nokit]
set saved [expr {[info exists ::env(PDK_ROOT)] ? [list $::env(PDK_ROOT)] : {}}]

proc restore {} {
    if {[llength $::saved]} {
        set ::env(PDK_ROOT) [lindex $::saved 0]
    } else {
        unset -nocomplain ::env(PDK_ROOT)
    }
}

# Point PDK_ROOT at an empty folder named nokit
proc empty_kit {} {
    file delete -force $::scratch
    file mkdir $::nokit
    set ::env(PDK_ROOT) $::nokit
}

proc drop_kit {} {
    file delete -force $::scratch
    restore
}

proc group {name} {
    return [lmap device [lacet::devices::set] {
        if {[dict get $device group] ne $name} continue
        set device
    }]
}

proc field {devices key} {
    return [lmap device $devices {dict get $device $key}]
}

puts "device names"

set number 0
foreach {flavour l w temp expected} {
    nfet_01v8      0.15 0.65 25  nfet_01v8_l0p15_w0p65_t25
    nfet_01v8      4    1    27  nfet_01v8_l4_w1_t27
    nfet_01v8      4.0  1.0  27  nfet_01v8_l4_w1_t27
    nfet_g5v0d10v5 0.5  1    27  nfet_g5v0d10v5_l0p5_w1_t27
    pfet_01v8_hvt  0.15 0.94 -40 pfet_01v8_hvt_l0p15_w0p94_tm40
    pfet_01v8_lvt  0.35 10   125 pfet_01v8_lvt_l0p35_w10_t125
    nfet_01v8_lvt  0.15 1    0   nfet_01v8_lvt_l0p15_w1_t0
} {
    incr number
    test devices-1.$number "$expected is written and read back" -body {
        set name [lacet::devices::name $flavour $l $w $temp]
        set parsed [lacet::devices::parse $name]
        list $name [dict get $parsed flavour] [expr {[dict get $parsed l] == $l}] \
            [expr {[dict get $parsed w] == $w}] [expr {[dict get $parsed temp] == $temp}]
    } -result [list $expected $flavour 1 1 1]
}

test devices-1.8 {the pull-up in both groups gets two names} -body {
    set datasheet [lacet::devices::name pfet_01v8_hvt 0.15 1 27]
    set cell [lacet::devices::name pfet_01v8_hvt 0.15 1.0 25]
    list $datasheet $cell [expr {$datasheet ne $cell}]
} -result {pfet_01v8_hvt_l0p15_w1_t27 pfet_01v8_hvt_l0p15_w1_t25 1}

set number 0
foreach garbled {
    nfet_01v8_l0p15_w1
    nfet_01v8_l0p150_w1_t27
    nfet_01v8_l04_w1_t27
    nfet_01v8_l0_w1_t27
    nfet_01v8_l0p15_w1_t_m40
    nfet_01v8_l0p15_w1_t-40
    nfet_01v8_l0.15_w1_t27
    nokit_fet_l0p15_w1_t27
    nfet_01v8_w1_l0p15_t27
    {}
} {
    incr number
    test devices-2.$number "the garbled name '$garbled' fails naming it" -body {
        lacet::devices::parse $garbled
    } -returnCodes error -result "device: $garbled: not a device name (FLAVOUR_lL_wW_tT)"
}

test devices-2.11 {a flavour that no model maps to cannot be named} -body {
    lacet::devices::name nokit_fet 0.15 1 27
} -returnCodes error -result "flavour: nokit_fet: is not a known transistor flavour"

test devices-2.12 {a zero width cannot be named} -body {
    lacet::devices::name nfet_01v8 0.15 0 27
} -returnCodes error -result "device: nfet_01v8 w: must be a positive number, not '0'"

puts "device set"

# The eight cells hold nfet_01v8 at 0.42 and 0.65 um and pfet_01v8_hvt at
# 0.64, 0.94 and 1.0 um, all at L = 0.15 um.
test devices-3.1 {the cell group is derived from the eight kit cells} -body {
    set cells [group cell]
    lmap device $cells {
        list [dict get $device flavour] [format %g [dict get $device w]] \
            [format %g [dict get $device l]] [dict get $device temp] [dict get $device vdd]
    }
} -result {{nfet_01v8 0.42 0.15 25 1.8} {nfet_01v8 0.65 0.15 25 1.8} {pfet_01v8_hvt 0.64 0.15 25 1.8} {pfet_01v8_hvt 0.94 0.15 25 1.8} {pfet_01v8_hvt 1 0.15 25 1.8}}

test devices-3.2 {the set is sorted by group and name} -body {
    field [lacet::devices::set] name
} -result {nfet_01v8_l0p15_w0p42_t25 nfet_01v8_l0p15_w0p65_t25 pfet_01v8_hvt_l0p15_w0p64_t25 pfet_01v8_hvt_l0p15_w0p94_t25 pfet_01v8_hvt_l0p15_w1_t25 nfet_01v8_l0p15_w1_t27 nfet_01v8_l4_w1_t27 nfet_01v8_lvt_l0p15_w1_t27 nfet_01v8_lvt_l4_w1_t27 nfet_g5v0d10v5_l0p5_w1_t27 nfet_g5v0d10v5_l4_w1_t27 pfet_01v8_hvt_l0p15_w1_t27 pfet_01v8_hvt_l4_w1_t27 pfet_01v8_l0p15_w1_t27 pfet_01v8_l4_w1_t27}

test devices-3.3 {every device has the keys, a type from its flavour and a unique name} -body {
    set devices [lacet::devices::set]
    list [lsort -unique [lmap device $devices {lsort [dict keys $device]}]] \
        [expr {[llength [lsort -unique [field $devices name]]] == [llength $devices]}] \
        [lsort -unique [lmap device $devices {
            list [string index [dict get $device flavour] 0] [dict get $device type]}]]
} -result {{{flavour group l name temp type vdd w}} 1 {{n n} {p p}}}

test devices-3.4 {the datasheet group runs at 27 C, the 5 V device at 5.0 V} -body {
    lmap device [group datasheet] {
        list [dict get $device name] [dict get $device vdd]
    }
} -result {{nfet_01v8_l0p15_w1_t27 1.8} {nfet_01v8_l4_w1_t27 1.8} {nfet_01v8_lvt_l0p15_w1_t27 1.8} {nfet_01v8_lvt_l4_w1_t27 1.8} {nfet_g5v0d10v5_l0p5_w1_t27 5.0} {nfet_g5v0d10v5_l4_w1_t27 5.0} {pfet_01v8_hvt_l0p15_w1_t27 1.8} {pfet_01v8_hvt_l4_w1_t27 1.8} {pfet_01v8_l0p15_w1_t27 1.8} {pfet_01v8_l4_w1_t27 1.8}}

test devices-3.5 {a selection gives the named devices in the order asked} -body {
    field [lacet::devices::select {pfet_01v8_l4_w1_t27 nfet_01v8_l0p15_w0p42_t25}] name
} -result {pfet_01v8_l4_w1_t27 nfet_01v8_l0p15_w0p42_t25}

test devices-3.6 {a selection of a device outside the set fails naming it} -body {
    lacet::devices::select nfet_01v8_l0p15_w2_t27
} -returnCodes error -result "device: nfet_01v8_l0p15_w2_t27: is not in the device set (`lacet devices` lists it)"

puts "cells using a device"

set number 0
foreach {name expected} {
    nfet_01v8_l0p15_w0p42_t25     {ebufn_2}
    pfet_01v8_hvt_l0p15_w0p94_t25 {ebufn_2}
    nfet_01v8_l0p15_w0p65_t25     {inv_1 nand2_1 a21oi_2 nor3_1 mux2i_1 xnor2_1 ebufn_2 buf_8}
    pfet_01v8_hvt_l0p15_w1_t25    {inv_1 nand2_1 a21oi_2 nor3_1 mux2i_1 xnor2_1 ebufn_2 buf_8}
    pfet_01v8_hvt_l0p15_w1_t27    {}
    nfet_01v8_l4_w1_t27           {}
} {
    incr number
    test devices-4.$number "cells that use $name" -body {
        lacet::devices::cells_using $name
    } -result [lmap cell $expected {string cat sky130_fd_sc_hd__ $cell}]
}

test devices-4.7 {cells using a garbled name fails} -body {
    lacet::devices::cells_using nfet_01v8_l0p15
} -returnCodes error -result "device: nfet_01v8_l0p15: not a device name (FLAVOUR_lL_wW_tT)"

puts "missing kit"

test devices-5.1 {the set under a PDK_ROOT with no kit fails naming the folder} -setup empty_kit -body {
    lacet::devices::set
} -cleanup drop_kit -returnCodes error -result "$nokit: sky130A: holds no kit (no sky130A/libs.ref under PDK_ROOT)"

test devices-5.2 {cells using a device under a PDK_ROOT with no kit fails} -setup empty_kit -body {
    lacet::devices::cells_using nfet_01v8_l0p15_w0p65_t25
} -cleanup drop_kit -returnCodes error -result "$nokit: sky130A: holds no kit (no sky130A/libs.ref under PDK_ROOT)"

test devices-5.3 {PDK_ROOT is restored after the tests that change it} -body {
    expr {[info exists ::env(PDK_ROOT)] ? [list $::env(PDK_ROOT)] : {}}
} -result $saved

drop_kit
cleanupTests
