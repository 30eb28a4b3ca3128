package require tcltest 2
namespace import ::tcltest::*
package require lacet

set lacet [file join [lacet::root] bin lacet]
set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base lacet-cli-[pid]]

# Run the command line and give its exit code and the first line of its standard error
proc command {args} {
    set channel [open [list | [info nameofexecutable] $::lacet {*}$args 2>@1] r]
    set output [read $channel]
    set code [expr {[catch {close $channel} message options] ?
        [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code [lindex [split $output \n] 0]]
}

puts "usage"

set number 0
foreach words {
    {} {fit} {bench} {pending} {report} {build} {devices extra} {fit nfet_01v8_l4_w1_t27 extra}
    {bench devices extra} {bench other} {pending signoff/pending extra} {report budget extra}
    {report other} {build kit extra} {build other} {other} {split} {split nfet_01v8_l4_w1_t27 extra}
    {terms} {terms nfet_01v8_l4_w1_t27 extra}
} {
    incr number
    test cli-1.$number "lacet $words prints its usage and exits with 2" -body {
        command {*}$words
    } -match glob -result {2 {usage: lacet *}}
}

proc listing {args} {
    set channel [open [list | [info nameofexecutable] $::lacet {*}$args 2>@1] r]
    set output [read $channel]
    set code [expr {[catch {close $channel} message options] ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code $output]
}

foreach words {help --help} {
    test cli-help-$words "lacet $words lists every command and exits with 0" -body {
        lassign [listing $words] code output
        set words {}
        foreach line [lrange [split [string trim $output] \n] 2 end] {
            lappend words [join [lrange [regexp -inline -all {\S+} $line] 0 0]]
        }
        list $code [lsort -unique $words]
    } -result {0 {bench build capacitance datasheet devices fit flavours help pending report split terms}}
}

test cli-help-bare {lacet alone prints its usage, points to lacet help, and exits with 2} -body {
    lassign [listing] code output
    list $code [string match "*`lacet help` lists what each command does.*" $output]
} -result {2 1}

puts "device names"

test cli-2.3 {a path in place of a DEVICE name for the term study fails and writes nothing} -setup {
    file mkdir $scratch
    set saved [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
    set ::env(LACET_BUILD) [file join $scratch build]
} -body {
    list {*}[command terms ../other/x] [glob -nocomplain -tails -directory $scratch *]
} -cleanup {
    if {[llength $saved]} {
        set ::env(LACET_BUILD) [lindex $saved 0]
    } else {
        unset ::env(LACET_BUILD)
    }
} -result {1 {lacet: device: ../other/x: not a device name (FLAVOUR_lL_wW_tT)} {}}

test cli-2.2 {a path in place of a DEVICE name for the V_S split fails and writes nothing} -setup {
    file mkdir $scratch
    set saved [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
    set ::env(LACET_BUILD) [file join $scratch build]
} -body {
    list {*}[command split ../other/x] [glob -nocomplain -tails -directory $scratch *]
} -cleanup {
    if {[llength $saved]} {
        set ::env(LACET_BUILD) [lindex $saved 0]
    } else {
        unset ::env(LACET_BUILD)
    }
} -result {1 {lacet: device: ../other/x: not a device name (FLAVOUR_lL_wW_tT)} {}}

test cli-2.1 {a path in place of a DEVICE name fails and writes nothing} -setup {
    file mkdir $scratch
    set saved [expr {[info exists ::env(LACET_BUILD)] ? [list $::env(LACET_BUILD)] : {}}]
    set ::env(LACET_BUILD) [file join $scratch build]
} -body {
    list {*}[command fit ../other/x] [glob -nocomplain -tails -directory $scratch *]
} -cleanup {
    if {[llength $saved]} {
        set ::env(LACET_BUILD) [lindex $saved 0]
    } else {
        unset ::env(LACET_BUILD)
    }
    file delete -force $scratch
} -result [list 1 {lacet: device: ../other/x: not a device name (FLAVOUR_lL_wW_tT)} {}]

cleanupTests
