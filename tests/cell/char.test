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

removeDirectory lacet-char-build
cleanupTests
