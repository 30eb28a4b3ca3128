# Deck runner and result cache

namespace eval ::lacet::runner {
    variable version ""
    # cache entries that runs of this process used, as {hash name} pairs
    variable used {}
    variable state
    array set state {}
}

proc ::lacet::runner::ngspice_version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice --version 2>@1} text] && ![string match *ngspice* $text]} {
            ::lacet::fail ngspice version "ngspice cannot be run: $text"
        }
        foreach line [split $text \n] {
            if {[regexp {ngspice-\S+ : .*} $line match]} {
                set version $match
                break
            }
        }
        if {$version eq ""} {
            ::lacet::fail ngspice version "no version line in its output"
        }
    }
    return $version
}

# Fill a template from decks/ and prefix the hashes of every loaded file
proc ::lacet::runner::deck {template title substitutions loaded} {
    set path [file join [::lacet::root] decks $template]
    set body [::lacet::read_text $path]
    set map {}
    dict for {key value} $substitutions {
        lappend map "{{$key}}" $value
    }
    set body [string map $map $body]
    if {[regexp {\{\{([A-Za-z_0-9]+)\}\}} $body -> missing]} {
        ::lacet::fail $path $missing "template field has no value"
    }
    set header [list "* $title" "* [ngspice_version]"]
    foreach file $loaded {
        lappend header "* sha256 [::lacet::sha256_file $file] [file normalize $file]"
    }
    return "[join $header \n]\n$body"
}

proc ::lacet::runner::hash {text} {
    return [::lacet::sha256_text $text]
}

proc ::lacet::runner::cache_dir {hash} {
    return [::lacet::build_dir cache $hash]
}

# Parse a log strictly into a dict of result names and values
proc ::lacet::runner::parse_log {log name text} {
    set results [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error\b|\mfailed!|timestep too small|no such vector|is not available|singular matrix} $line]} {
            ::lacet::fail $log "$name line $number" "ngspice reported: [string trim $line]"
        }
        if {![string match lacet_* $line]} continue
        if {![regexp {^lacet_([A-Za-z0-9_]+) = (\S+)$} $line -> key value]} {
            ::lacet::fail $log "$name line $number" "unparsable result line: $line"
        }
        set value [::lacet::number $log "$name result $key" $value]
        if {[dict exists $results $key]} {
            ::lacet::fail $log "$name result $key" "printed twice"
        }
        dict set results $key $value
    }
    return $results
}

proc ::lacet::runner::check_expected {log name results expected} {
    foreach key $expected {
        if {![dict exists $results $key]} {
            ::lacet::fail $log "$name result $key" "missing from the output"
        }
    }
}

proc ::lacet::runner::format_results {results} {
    set lines {}
    dict for {key value} $results {
        lappend lines "$key\t$value"
    }
    return "[join $lines \n]\n"
}

proc ::lacet::runner::read_cache {hash} {
    set path [file join [cache_dir $hash] results.tsv]
    set results [dict create]
    set number 0
    foreach line [split [string trimright [::lacet::read_text $path] \n] \n] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 2} {
            ::lacet::fail $path "line $number" "unparsable cache line: $line"
        }
        lassign $fields key value
        dict set results $key [::lacet::number $path "line $number" $value]
    }
    return $results
}

# Store a finished run, keeping the first entry when two workers finish the same deck
proc ::lacet::runner::store {hash text results log seconds} {
    set final [cache_dir $hash]
    set temporary $final.tmp[pid].[clock clicks]
    file mkdir $temporary
    ::lacet::write_atomic [file join $temporary deck.sp] $text
    ::lacet::write_atomic [file join $temporary ngspice.log] $log
    ::lacet::write_atomic [file join $temporary seconds] $seconds\n
    ::lacet::write_atomic [file join $temporary results.tsv] [format_results $results]
    # file rename moves a folder into an existing one, so an entry that is
    # already there is kept and the new copy is dropped
    if {[file exists [file join $final results.tsv]]} {
        file delete -force $temporary
        return $final
    }
    if {[catch {file rename $temporary $final}]} {
        file delete -force $temporary
        if {![file exists [file join $final results.tsv]]} {
            ::lacet::fail $final cache "cannot be renamed into place"
        }
        return $final
    }
    # another worker may have made the entry between the test and the rename
    set nested [file join $final [file tail $temporary]]
    if {[file exists $nested]} {
        file delete -force $nested
    }
    return $final
}

proc ::lacet::runner::worker_dir {worker} {
    set directory [::lacet::build_dir run w$worker]
    file mkdir $directory
    set init [file join $directory .spiceinit]
    if {![file exists $init]} {
        ::lacet::write_atomic $init "set num_threads=1\nset ngbehavior=hsa\n"
    }
    return $directory
}

# Run decks on a pool of workers; each deck is a dict with name, text and expect
proc ::lacet::runner::run {decks} {
    variable state
    array unset state
    set jobs [::lacet::jobs]
    set state(queue) {}
    set state(results) [dict create]
    set state(failure) ""
    set state(running) 0
    set state(done) 0
    set state(total) [llength $decks]
    set state(seconds) 0.0
    # decks of the same text run once; every deck that shares it is checked
    # against its own expected keys before the entry is stored
    set state(sharers) [dict create]
    set unique {}
    foreach deck $decks {
        set hash [hash [dict get $deck text]]
        dict set deck hash $hash
        if {[dict exists $state(sharers) $hash]} {
            incr state(total) -1
        } else {
            lappend unique $deck
        }
        dict lappend state(sharers) $hash $deck
    }
    foreach deck $unique {
        set name [dict get $deck name]
        set hash [dict get $deck hash]
        if {[file exists [file join [cache_dir $hash] results.tsv]]} {
            set results [read_cache $hash]
            check_sharers [file join [cache_dir $hash] results.tsv] $hash $results
            record $hash $results
            incr state(done)
            ::lacet::progress "\[$state(done)/$state(total)\] $name cached"
            continue
        }
        lappend state(queue) $deck
    }
    set workers [expr {min($jobs, [llength $state(queue)])}]
    for {set worker 0} {$worker < $workers} {incr worker} {
        start $worker
    }
    while {$state(running) > 0} {
        vwait ::lacet::runner::state(running)
    }
    if {$state(failure) ne ""} {
        return -code error -errorcode {LACET RUN} $state(failure)
    }
    return $state(results)
}

proc ::lacet::runner::check_sharers {log hash results} {
    variable state
    foreach deck [dict get $state(sharers) $hash] {
        check_expected $log [dict get $deck name] $results \
            [expr {[dict exists $deck expect] ? [dict get $deck expect] : {}}]
    }
}

proc ::lacet::runner::record {hash results} {
    variable state
    variable used
    lappend used [list $hash [dict get [lindex [dict get $state(sharers) $hash] 0] name]]
    foreach deck [dict get $state(sharers) $hash] {
        dict set state(results) [dict get $deck name] $results
    }
}

proc ::lacet::runner::start {worker} {
    variable state
    if {$state(failure) ne "" || [llength $state(queue)] == 0} {
        return
    }
    set state(queue) [lassign $state(queue) deck]
    set directory [worker_dir $worker]
    set path [file join $directory deck.sp]
    ::lacet::write_atomic $path [dict get $deck text]
    set here [pwd]
    cd $directory
    try {
        # ngspice warnings go to stderr, and merged into stdout they can land
        # inside a result line, so stderr is kept in a file of its own
        file delete -force stderr.log
        set channel [open [list | env OMP_NUM_THREADS=1 ngspice -b deck.sp 2> stderr.log] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set state(log,$worker) ""
    set state(start,$worker) [clock milliseconds]
    incr state(running)
    fileevent $channel readable [list ::lacet::runner::collect $worker $channel $deck]
}

proc ::lacet::runner::collect {worker channel deck} {
    variable state
    append state(log,$worker) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - $state(start,$worker)) / 1000.0}]
    set name [dict get $deck name]
    set errors [file join [worker_dir $worker] stderr.log]
    if {[file exists $errors]} {
        append state(log,$worker) "\n" [::lacet::read_text $errors]
    }
    set log [file join [worker_dir $worker] ngspice.log]
    ::lacet::write_atomic $log $state(log,$worker)
    try {
        if {$status} {
            # quote the first error line, or the last line when there is none
            set lines [split [string trim $state(log,$worker)] \n]
            set quoted [lsearch -inline -regexp $lines {(?i)^\s*error\M|\merror:}]
            if {$quoted eq ""} {
                set quoted [lindex $lines end]
            }
            ::lacet::fail $log $name "ngspice exited with an error ([string trim $quoted])"
        }
        set results [parse_log $log $name $state(log,$worker)]
        check_sharers $log [dict get $deck hash] $results
        store [dict get $deck hash] [dict get $deck text] $results $state(log,$worker) $seconds
        record [dict get $deck hash] $results
        set state(seconds) [expr {$state(seconds) + $seconds}]
        incr state(done)
        ::lacet::progress "\[$state(done)/$state(total)\] $name [format %.1f $seconds] s"
    } on error {message} {
        if {$state(failure) eq ""} {
            set state(failure) $message
        }
        ::lacet::progress "failed: $message"
    }
    incr state(running) -1
    start $worker
}
