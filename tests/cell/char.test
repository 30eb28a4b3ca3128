package require tcltest 2
namespace import ::tcltest::*
package require lacet
source [file join [file dirname [file dirname [file normalize [info script]]]] faults series_pfet.tcl]

# Keep the test runs apart from the flow's build folder
set ::env(LACET_BUILD) [makeDirectory lacet-char-build]
set data [lacet::char::prepare nor3_1]
set header [lacet::char::conditions]

proc chain_for {args} {
    return [dict merge [dict create cell sky130_fd_sc_hd__nor3_1 pin Y related_pin A \
        timing_type combinational timing_sense negative_unate output fall input rise \
        side {B 0 C 0} own_capacitance 0.0] $args]
}

test char-1 {chains of nor3_1: three inputs, two output edges each} -body {
    lmap chain [lacet::char::chains $data] {list [dict get $chain related_pin] [dict get $chain output] [dict get $chain sides]}
} -result {{A fall {{B 0 C 0}}} {A rise {{B 0 C 0}}} {B fall {{A 0 C 0}}} {B rise {{A 0 C 0}}} {C fall {{A 0 B 0}}} {C rise {{A 0 B 0}}}}

test char-2 {external load is the index less the output's own capacitance} -body {
    set deck [lacet::char::arc_deck $data [chain_for own_capacitance 0.001] {{0.01 0.0015}} $header]
    regexp {compose loads values (\S+)} [dict get $deck text] -> load
    format %.3e $load
} -result 5.000e-16

test char-3 {a load at the output's own capacitance fails} -body {
    lacet::char::arc_deck $data [chain_for own_capacitance 0.0015] {{0.01 0.0015}} $header
} -returnCodes error -match glob -result {sky130_fd_sc_hd__nor3_1: load 0.0015: is not above*}

test char-4 {ramp: the 20 to 80 % time of the input is the table slew} -body {
    set deck [lacet::char::arc_deck $data [chain_for] {{0.06 0.001}} $header]
    regexp {let full = slews\[k\] \* (\S+)} [dict get $deck text] -> ramp
    # 0.06 ns times the ramp factor 1/0.6 gives a 0.1 ns ramp from 0 to 100 %
    format %.4f [expr {0.06 * $ramp}]
} -result 0.1000

test char-5 {thresholds of a falling output} -body {
    set deck [lacet::char::arc_deck $data [chain_for] {{0.06 0.001}} $header]
    set text [dict get $deck text]
    list [regexp {val=0.9 rise=1 targ v\(y\) val=0.9 fall=LAST} $text] \
        [regexp {when v\(y\)=0.36 fall=LAST} $text] [regexp {when v\(y\)=1.44 fall=LAST} $text] \
        [regexp {vb b 0 0\n} $text]
} -result {1 1 1 1}

test char-6 {slowest side state is taken at each point, in both orders} -body {
    set key [lacet::char::key 0.1 0.01]
    set first [dict create simulated [dict create $key {{delay 0.3 slew 0.2} {delay 0.5 slew 0.1}}]]
    set second [dict create simulated [dict create $key {{delay 0.5 slew 0.1} {delay 0.3 slew 0.2}}]]
    list [lacet::char::value $first 0.1 0.01 delay] [lacet::char::value $second 0.1 0.01 delay] \
        [lacet::char::value $first 0.1 0.01 slew] [lacet::char::value $second 0.1 0.01 slew]
} -result {0.5 0.5 0.2 0.2}

# Charge over swing, compared at one point with small-signal runs across the swing
test char-7 {pin capacitance of nor3_1 A against an AC run} -body {
    set capacitance [lacet::char::pin_capacitances $data $header]
    set transient [dict get $capacitance A rise]
    set small [lacet::char::ac_capacitance $data A {B 0 C 0} Y 0.0010849 $header]
    puts "charge over swing [format %.4f [expr {$transient * 1000}]] fF, AC mean [format %.4f [expr {$small * 1000}]] fF"
    expr {abs($transient - $small) / $small < 0.05}
} -result 1

test char-8 {netlist copy changed after a run changes the deck hash} -body {
    set before [lacet::runner::hash [dict get [lacet::char::arc_deck $data [chain_for] {{0.06 0.001}} $header] text]]
    set changed [lacet::fault::double_length $data X4]
    lacet::netlist::write_copy $changed [dict get $data copy]
    set after [lacet::runner::hash [dict get [lacet::char::arc_deck $data [chain_for] {{0.06 0.001}} $header] text]]
    lacet::netlist::write_copy $data [dict get $data copy]
    expr {$before ne $after}
} -result 1

# The chain deck of the timed path, run on nor3_1 alone, against the arc deck
# at the same point: two decks of the same simulation
test char-9 {one-stage chain deck against the arc deck} -body {
    set stage [dict create cell sky130_fd_sc_hd__nor3_1 data $data input A output Y \
        side {B 0 C 0} sense negative_unate]
    set chain [lindex [lacet::path::spice_decks [list $stage] $header 0.06 0.005] 0]
    set arc [lacet::char::arc_deck $data [chain_for] {{0.06 0.005}} $header]
    set results [lacet::runner::run [list $chain $arc]]
    set path [dict get $results [dict get $chain name] delay]
    set table [dict get $results [dict get $arc name] delay_0]
    puts "chain deck [format %.4f [expr {$path * 1e9}]] ns, arc deck [format %.4f [expr {$table * 1e9}]] ns"
    list [dict get $chain output] [expr {abs($path - $table) / $table < 0.01}]
} -result {fall 1}

# Run one chain of nor3_1, cut to the first two slews and loads of its grid,
# for a single round. Its corner point must match a one-point arc deck in ns.
test char-23 {a chain run stores the arc deck's delay and slew in ns} -setup {
    set savedRounds $lacet::char::rounds_limit
    set lacet::char::rounds_limit 0
} -body {
    set chain [lindex [lacet::char::chains $data] 0]
    set slews [lrange [dict get $chain index_1] 0 1]
    set loads [lrange [dict get $chain index_2] 0 1]
    dict set chain index_1 $slews
    dict set chain index_2 $loads
    set done [lindex [lacet::char::run_chains [dict create [dict get $data name] $data] [list $chain] $header] 0]

    set corner [list [lindex $slews 0] [lindex $loads 0]]
    set state [dict replace $chain side [lindex [dict get $chain sides] 0] input [lindex [dict get $chain inputs] 0]]
    set arc [lacet::char::arc_deck $data $state [list $corner] $header]
    set direct [dict get [lacet::runner::run [list $arc]] [dict get $arc name]]
    set stored [lindex [dict get $done simulated [lacet::char::key {*}$corner]] 0]
    set rows {}
    foreach quantity {delay slew} {
        set expected [expr {[dict get $direct ${quantity}_0] * 1e9}]
        set value [dict get $stored $quantity]
        puts "$quantity: chain run [format %.4f $value] ns, arc deck [format %.4f $expected] ns"
        lappend rows $quantity [expr {abs($value - $expected) / $expected < 0.01}]
    }
    list [dict get $done done] [dict size [dict get $done simulated]] {*}$rows
} -cleanup {
    set lacet::char::rounds_limit $savedRounds
} -result {1 9 delay 1 slew 1}

# Side states and non_unate groups
test char-10 {a side state that does not sensitise the arc gets no deck} -body {
    set a21oi [lacet::char::prepare a21oi_2]
    lmap chain [lacet::char::chains $a21oi] {
        expr {[dict get $chain related_pin] eq "A1" ? [list [dict get $chain output] [dict get $chain sides]] : [continue]}
    }
} -result {{fall {{A2 1 B1 0}}} {rise {{A2 1 B1 0}}}}

test char-11 {an input that moves the output both ways gets a chain of each sense and edge} -body {
    set xnor [lacet::char::prepare xnor2_1]
    lmap chain [lacet::char::chains $xnor] {
        expr {[dict get $chain related_pin] eq "A" ? [list [dict get $chain timing_sense] [dict get $chain output] \
            [dict get $chain sides] [dict get $chain inputs]] : [continue]}
    }
} -result {{negative_unate fall {{B 0}} rise} {negative_unate rise {{B 0}} fall} {positive_unate rise {{B 1}} rise} {positive_unate fall {{B 1}} fall}}

test char-14 {a timing group with no kit grid fails} -body {
    set xnor [lacet::char::prepare xnor2_1]
    lacet::char::grid $xnor {Y C combinational negative_unate}
} -returnCodes error -match glob -result {*Y C combinational negative_unate: no index grid for this timing group}

# Three-state arcs of ebufn_2
set ebufn [lacet::char::prepare ebufn_2]

proc disable_values {held final {enable 1.0e-10} {release 1.4e-10}} {
    dict create held_0 $held final_0 $final enable_0 $enable release_0 $release
}

test char-15 {the disable delay runs from the input crossing to the 10 % point} -body {
    format %.4f [lacet::char::release_delay [disable_values 2e-4 1.9998e-5] 0 fall_to_z]
} -result 0.0400

test char-16 {a driver whose current ends just past 10 % of its held value never turns off} -body {
    lacet::char::release_delay [disable_values 2e-4 2.0002e-5] 0 fall_to_z
} -returnCodes error -match glob -result {*the driver never turns off*}

test char-17 {a held current of the wrong sign for the edge fails} -body {
    list [catch {lacet::char::release_delay [disable_values 2e-4 1e-9] 0 rise_to_z} message] \
        [string match {*wrong side*} $message] \
        [format %.4f [lacet::char::release_delay [disable_values -2e-4 1e-9] 0 rise_to_z]]
} -result {1 1 0.0400}

test char-18 {a disable point with a missing value fails} -body {
    lacet::char::release_delay [dict remove [disable_values 2e-4 1e-9] release_0] 0 fall_to_z
} -returnCodes error -match glob -result {*point 0: has no release value}

test char-19 {a holding voltage at a rail fails before any run} -body {
    set chain [lindex [lacet::char::chains $ebufn] end]
    lacet::char::disable_deck $ebufn [dict replace $chain side {A 1} input rise] {{0.05 0.004}} $header 1.0
} -returnCodes error -match glob -result {*holding voltage: 1.8 V is not between the rails}

test char-20 {a disable deck runs each slew once, whatever the loads} -body {
    set chain [lindex [lacet::char::chains $ebufn] end]
    set deck [lacet::char::disable_deck $ebufn [dict replace $chain side {A 1} input rise] \
        {{0.05 0.004} {0.05 0.01} {0.1 0.004}} $header]
    list [dict get $deck slots] [regexp {let points = 2\n} [dict get $deck text]]
} -result {{0 0 1} 1}

test char-27 {a disable deck given a step takes it at every slew, and a step of zero fails} -body {
    set chain [lindex [lacet::char::chains $ebufn] end]
    set state [dict replace $chain side {A 1} input rise]
    set deck [lacet::char::disable_deck $ebufn $state {{0.01 0.004} {1.5 0.004}} $header {} 0.25e-12]
    list [regexp -inline {compose tmaxes values [^\n]*} [dict get $deck text]] \
        [catch {lacet::char::disable_deck $ebufn $state {{0.01 0.004}} $header {} 0} message] $message
} -result {{{compose tmaxes values 2.500000e-13 2.500000e-13}} 1 {sky130_fd_sc_hd__ebufn_2: disable step: must be positive, not 0}}

test char-28 {the disable step follows the ramp on a fast input and stays at 1 ps on a slow one} -body {
    set chain [lindex [lacet::char::chains $ebufn] end]
    set deck [lacet::char::disable_deck $ebufn [dict replace $chain side {A 1} input rise] \
        {{0.01 0.004} {0.0235 0.004} {0.0245 0.004} {1.5 0.004}} $header]
    regexp -inline {compose tmaxes values [^\n]*} [dict get $deck text]
} -result {{compose tmaxes values 5.000000e-13 9.791667e-13 1.000000e-12 1.000000e-12}}

test char-21 {the enabled output starts at the opposite rail} -body {
    set chains [lacet::char::chains $ebufn]
    lmap chain $chains {
        if {[dict get $chain timing_type] ne "three_state_enable"} continue
        set state [dict replace $chain side [lindex [dict get $chain sides] 0] input [lindex [dict get $chain inputs] 0]]
        lindex [regexp -inline {\.ic v\(z\)=\S+} [dict get [lacet::char::arc_deck $ebufn $state {{0.05 0.004}} $header] text]] 0
    }
} -result {{.ic v(z)=1.8} {.ic v(z)=0}}

# Z capacitance with the driver off: charge over swing against small-signal
# runs across the swing, a second simulation that a factor of 2 cannot pass
test char-26 {Z capacitance of ebufn_2 against an AC run with the driver off} -body {
    set charge [dict get [lacet::char::output_capacitances $ebufn $header] Z]
    set small {}
    foreach level {0 1} {
        lappend small [lacet::char::ac_capacitance $ebufn Z [dict create A $level TE_B 1] A 0.001 $header]
    }
    set mean [expr {([lindex $small 0] + [lindex $small 1]) / 2.0}]
    puts "Z with the driver off: charge over swing [format %.4f [expr {$charge * 1000}]] fF, AC mean [format %.4f [expr {$mean * 1000}]] fF"
    expr {abs($charge - $mean) / $mean < 0.05}
} -result 1

test char-24 {the disable class takes twice the bound of the others} -body {
    list [lacet::char::bound {timing_type combinational}] [lacet::char::bound {timing_type three_state_enable}] \
        [lacet::char::bound {timing_type three_state_disable}]
} -result {{0.05 0.002} {0.05 0.002} {0.10 0.004}}

test char-25 {an unseen point 3 ps off on a 30 ps disable table passes the disable bound and misses the other} -body {
    set index1 {0.01 0.03}
    set index2 {0.001 0.003}
    set values {{0.030 0.030} {0.030 0.030}}
    set centre [list [dict create x 0.02 y 0.002 kind centre cell {0 0}]]
    list [format %.3f [dict get [lacet::table::unseen $index1 $index2 $values $centre {0.033} 0.10 0.004] worst_ratio]] \
        [format %.3f [dict get [lacet::table::unseen $index1 $index2 $values $centre {0.033}] worst_ratio]]
} -result {0.750 1.500}

# Second simulation: the disable delay with the output held at 0.3 VDD in place
# of mid-rail; a factor of 2 or a swapped edge would move it far more than this
test char-22 {disable delay of ebufn_2 at two holding voltages} -body {
    set rows {}
    foreach chain [lacet::char::chains $ebufn] {
        if {[dict get $chain timing_type] ne "three_state_disable"} continue
        set state [dict replace $chain side [lindex [dict get $chain sides] 0] input [lindex [dict get $chain inputs] 0]]
        set delays {}
        foreach share {0.5 0.3} {
            set deck [lacet::char::disable_deck $ebufn $state {{0.0531329 0.0059}} $header $share]
            set values [dict get [lacet::runner::run [list $deck]] [dict get $deck name]]
            lappend delays [lacet::char::release_delay $values 0 [dict get $chain output]]
        }
        lassign $delays middle low
        puts "[dict get $chain output]: [format %.4f $middle] ns held at mid-rail, [format %.4f $low] ns at 0.3 VDD"
        lappend rows [dict get $chain output] [expr {abs($middle - $low) / abs($middle) < 0.25}]
    }
    set rows
} -result {rise_to_z 1 fall_to_z 1}

removeDirectory lacet-char-build
cleanupTests
