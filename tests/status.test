package require tcltest 2
namespace import ::tcltest::*
package require lacet

set here [file dirname [file normalize [info script]]]
set good [file join $here cases libread good.lib]

puts "pin capacitances"

test status-1 {pin capacitances are read with the pin's direction, and a pin without one is passed over} -body {
    lacet::status::pin_capacitances $good demo__inv_1
} -result {A {0.0023 input}}

test status-2 {a cell the file does not hold fails} -body {
    lacet::status::pin_capacitances $good demo__nokit_1
} -returnCodes error -match glob -result {*demo__nokit_1*}

test status-3 {a missing Liberty file fails} -body {
    lacet::status::pin_capacitances [file join $here cases libread none.lib] demo__inv_1
} -returnCodes error -match glob -result {*none.lib*}

cleanupTests
