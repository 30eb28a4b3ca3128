package require tcltest 2
namespace import ::tcltest::*
package require lacet

proc entry {name flavour l worst} {
    dict create device [dict create name $name flavour $flavour l $l] \
        held_out [dict create worst_pct $worst]
}

proc rows {text} {
    regexp -all -inline {name = "[^"]+"} $text
}

test devreport-toml-1 {a held-out row stands only for a device within its limit} -body {
    set text [lacet::report::devices_toml [list [entry long_pass nfet_01v8 4 4.99] \
        [entry long_miss nfet_01v8 4 5.01] [entry short_pass nfet_01v8 0.15 9.99] \
        [entry short_miss nfet_01v8 0.15 10.01]]]
    lsearch -all -inline [rows $text] *held_out*
} -result {{name = "long_pass_held_out"} {name = "short_pass_held_out"}}

test devreport-toml-2 {symmetry and treetop rows stand for every device} -body {
    set text [lacet::report::devices_toml [list [entry long_miss nfet_01v8 4 5.01] [entry high_pass nfet_g5v0d10v5 0.5 9.0]]]
    list [llength [lsearch -all [rows $text] *long_miss_*]] [llength [lsearch -all [rows $text] *high_pass_*]]
} -result {6 7}

test devreport-toml-3 {the four evaluator faults are listed} -body {
    set text [lacet::report::devices_toml [list [entry long_pass nfet_01v8 4 1.0]]]
    regexp -all -inline {\[\[fault\]\]\nname = "[a-z_]+"} $text
} -result {{[[fault]]
name = "sigma_sign"} {[[fault]]
name = "qa_term_dropped"} {[[fault]]
name = "n_forced_to_one"} {[[fault]]
name = "plain_abs"}}

test devreport-rising-1 {rising steps are counted in either order of a fall} -body {
    set early [lmap value {30 29 32 33 34 35} {dict create peak $value}]
    set late [lmap value {30 31 32 33 34 33.5} {dict create peak $value}]
    set flat [lmap value {30 30 30 30 30 30} {dict create peak $value}]
    lmap peaks [list $early $late $flat] {lacet::devbench::rising $peaks}
} -result {4 4 0}

cleanupTests
