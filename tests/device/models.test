package require tcltest 2
namespace import ::tcltest::*
package require lacet

set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-models-[pid]]
set saved [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
set built [expr {[llength $saved] ? [lindex $saved 0] : [file join [lacet::root] build]}]
set deck [file join [file dirname [file dirname [file normalize [info script]]]] cases models op.sp]

set values [lacet::acm::pack {vt0 0.45 gamma 0.7 phi 0.85 is 2e-6 sigma 0.04 zeta 0.5
    lambda 0.1 theta 0.2 ideality 1.2 ve 1000.0 eta 0.0 sigmad 0.0 kd 0.0 rs 0.0 phit 0.0258}]
set capacitances {8e-3 2.5e-16 1e-16 0.8 0.4}

# A library entry of a made-up DEVICE with its held-out figure and misses
proc entry {flavour type l figure misses} {
    set name [lacet::devices::name $flavour $l 1 27]
    set device [dict create name $name flavour $flavour type $type l $l w 1 temp 27 vdd 1.8]
    dict create device $device values $::values capacitances $::capacitances \
        held_out_pct $figure misses $misses
}

set short [entry nfet_01v8 n 0.15 9.5 {}]
set long [entry nfet_01v8 n 4 7.5 {{held-out worst error 7.50 % over the 5 % limit}}]
set peaked [entry pfet_01v8 p 0.15 4.0 {{treetop peak 1.0100 of 1/(m phi_t)}}]

# Header rows under one heading, each with its spaces closed up
proc rows {text heading} {
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "* DEVICEs*" $line]} {
            set inside [string match "* $heading*" $line]
            continue
        }
        if {$inside && [regexp {^\*   (.*)$} $line -> row]} {
            lappend rows [regsub -all { +} $row " "]
        } elseif {$inside} {
            break
        }
    }
    return $rows
}

# The words of one card, its continuation lines joined
proc card_words {text model} {
    if {![regexp -line "^\\.model $model acm (.*(\n\\+ .*)*)" $text -> card]} {
        return ""
    }
    return [string map {"\n+ " " "} $card]
}

puts "library text"

test models-1.1 {a DEVICE that misses its held-out limit gets no card and is listed as left out} -body {
    set text [lacet::models::text [list $short $long]]
    list [regexp -line {^\.model acm_nfet_01v8_l4_w1_t27 } $text] [rows $text "left out"] [rows $text "with a card"]
} -result {0 {{nfet_01v8_l4_w1_t27 7.50 % (limit 5 %)}} {{nfet_01v8_l0p15_w1_t27 9.50 % (limit 10 %)}}}

test models-1.2 {a DEVICE within its held-out limit that misses another figure gets no card and its reason} -body {
    set text [lacet::models::text [list $peaked]]
    list [regexp -line {^\.model } $text] [rows $text "left out"] [rows $text "with a card"]
} -result {0 {{pfet_01v8_l0p15_w1_t27 4.00 % (limit 10 %), treetop peak 1.0100 of 1/(m phi_t)}} none}

test models-1.3 {a passing DEVICE gets one card, named after it, under a comment with its figure} -body {
    set text [lacet::models::text [list $long $short $peaked]]
    set lines [split $text \n]
    set at [lsearch -regexp $lines {^\.model }]
    list [regexp -all -line {^\.model } $text] [lindex $lines $at-1] \
        [expr {[card_words $text acm_nfet_01v8_l0p15_w1_t27] eq [lacet::veriloga::card [dict get $short device] $values $capacitances]}] \
        [tcl::mathfunc::max {*}[lmap line [lsearch -all -inline -regexp $lines {^(\.model|\+) }] {string length $line}]]
} -result {1 {* nfet_01v8_l0p15_w1_t27, held-out worst error 9.50 % (limit 10 %)} 1 80}

test models-1.4 {a p-channel card has type -1 and W and L in metres} -body {
    set text [lacet::models::text [list [entry pfet_01v8 p 0.15 4.0 {}]]]
    regexp -all -inline {\m(?:type|w|l)=\S+} [card_words $text acm_pfet_01v8_l0p15_w1_t27]
} -result {type=-1 w=1e-6 l=1.5e-7}

puts "built library"

# A scratch build with copies of the inputs of some DEVICEs, and of the OSDI
# device when asked, which must exist
proc use_build {names {osdi 0}} {
    file delete -force $::scratch
    set folder [file join $::scratch build]
    foreach name $names {
        foreach {kind file} [list sweeps $name.tsv sweeps $name.off sweeps $name.cap sweeps $name.swing fits $name.params fits $name.caps] {
            file mkdir [file join $folder $kind]
            file copy [file join $::built $kind $file] [file join $folder $kind $file]
        }
    }
    if {$osdi} {
        file mkdir [file join $folder osdi]
        foreach file {acm.osdi acm.osdi.sha256} {
            file copy [file join $::built osdi $file] [file join $folder osdi $file]
        }
    }
    set ::env(LACET_BUILD) $folder
}

proc restore {} {
    file delete -force $::scratch
    if {[llength $::saved]} {
        set ::env(LACET_BUILD) [lindex $::saved 0]
    } else {
        unset -nocomplain ::env(LACET_BUILD)
    }
}

# The DEVICE of the README deck, which is locked within its limit, and one at 4 um
set passing pfet_01v8_hvt_l0p15_w1_t25
set other pfet_01v8_hvt_l4_w1_t27

test models-2.1 {the library names no run: no date, time, commit, hash or folder} -setup {
    use_build [list $passing $other]
} -body {
    set text [lacet::read_text [lacet::models::build [list $passing $other]]]
    set commit [exec git -C [lacet::root] rev-parse HEAD]
    list [regexp {[0-9]{4}-[0-9]{2}-[0-9]{2}} $text] [regexp {[0-9]{1,2}:[0-9]{2}} $text] \
        [regexp -nocase {commit|\mdate\M|\mrun:|sha256|UTC} $text] \
        [string match "*[string range $commit 0 6]*" $text] \
        [string match "*$scratch*" $text] [string match "*[lacet::root]*" $text] \
        [llength [rows $text "with a card"]] [llength [rows $text "left out"]]
} -cleanup restore -result {0 0 0 0 0 0 1 1}

test models-2.2 {two runs write identical files} -setup {
    use_build [list $passing $other]
} -body {
    set path [lacet::models::build [list $passing $other]]
    set first [lacet::read_text $path]
    file delete $path
    set second [lacet::read_text [lacet::models::build [list $passing $other]]]
    list [expr {$first eq $second}] [regexp -all -line {^\.model } $second]
} -cleanup restore -result {1 1}

test models-2.3 {a missing fit file fails naming it and writes no library} -setup {
    use_build [list $passing $other]
    file delete [lacet::fit::path $passing]
} -body {
    list [catch {lacet::models::build [list $other $passing]} message] $message [file exists [lacet::models::path]]
} -cleanup restore -match glob -result "1 {$scratch/build/fits/$passing.params: file: cannot be read} 0"

test models-2.4 {a missing capacitance fit file fails naming it} -setup {
    use_build [list $passing]
    file delete [lacet::capacitance::fit_path $passing]
} -body {
    lacet::models::build [list $passing]
} -cleanup restore -returnCodes error -result "$scratch/build/fits/$passing.caps: file: cannot be read"

puts "README deck in ngspice"

# The deck of the README, run as it stands from the folder that holds the
# build, against the evaluator at the deck's own bias. The bulk and source
# sit at vdd, so the bias in the n-channel convention is vdd less each node.
test models-3.1 {the README deck's drain current equals the evaluator's} -setup {
    use_build [list $passing] 1
} -body {
    lacet::models::build [list $passing]
    set text [lacet::read_text $deck]
    foreach source {vdd vg vd} {
        regexp -line "^$source \\S+ 0 (\\S+)\$" $text -> level($source)
    }
    set here [pwd]
    cd $scratch
    try {
        set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>/dev/null]
    } finally {
        cd $here
    }
    if {![regexp -line {^i\(vd\) = (\S+)$} $output -> current]} {
        error "no drain current in the output of $deck:\n$output"
    }
    set current [lacet::number $deck "i(vd)" $current]
    set fitted [dict get [lacet::fit::read [lacet::fit::path $passing]] values]
    set model [lacet::acm::current $fitted [expr {$level(vdd) - $level(vg)}] [expr {$level(vdd) - $level(vd)}] 0.0]
    list [regexp -line "^N1 \\S+ \\S+ \\S+ \\S+ acm_$passing\$" $text] [expr {$model > 1e-6}] \
        [expr {abs($current - $model) <= 1e-6 * abs($model)}]
} -cleanup restore -result {1 1 1}

test models-3.2 {the README shows the deck that models-3.1 runs, line for line} -body {
    set readme [tcltest::viewFile [file join [lacet::root] README.md]]
    set deck [string trimright [tcltest::viewFile [file join [lacet::root] tests cases models op.sp]] \n]
    if {![regexp {## Model library\n.*?```spice\n(.*?)\n```} $readme -> shown]} {
        error "README.md has no spice block in its section Model library"
    }
    expr {$shown eq $deck}
} -result 1

cleanupTests
