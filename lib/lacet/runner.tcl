# Deck runner and result cache

namespace eval ::lacet::runner {
    variable version ""
    # cache entries that runs of this process used, as {hash name} pairs
    variable used {}
    variable state
    array set state {}
    # files of a cache entry, each held by a checksum in its sha256 file
    variable entry_files {deck.sp ngspice.log results.tsv seconds}
    # start-up lines of every run, written into each run folder and named in
    # each deck's header, so that they are part of its hash
    variable spiceinit {{set num_threads=1} {set ngbehavior=hsa}}
    variable tokens {"{build}" "{root}"}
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
    variable spiceinit
    variable tokens
    foreach token $tokens {
        if {[string first $token $body] >= 0 || [string first $token $title] >= 0} {
            ::lacet::fail $path token "the deck holds the runner's own path token $token"
        }
    }

    # Add the Verilog-A source of each OSDI device, checked against the
    # record of its compile, so an edit of the source alone gives a new deck
    set files {}
    foreach file $loaded {
        lappend files $file
        if {[file extension $file] eq ".osdi"} {
            osdi_path $path $body $file
            lappend files [::lacet::veriloga::compiled_source $file]
        }
    }
    if {[regexp -line {^\s*pre_osdi\M} $body] && [lsearch -glob $loaded *.osdi] < 0} {
        ::lacet::fail $path pre_osdi "the deck loads an OSDI device that is not among its hashed files"
    }

    set header [list "* $title" "* [ngspice_version]" "* ngspice -b, .spiceinit: [join $spiceinit {; }]"]
    foreach file $files {
        lappend header "* sha256 [::lacet::sha256_file $file] [file normalize $file]"
    }
    return "[join $header \n]\n$body"
}

# Fail for an OSDI path that the deck's pre_osdi line cannot give to ngspice,
# which splits an unquoted path at a space
proc ::lacet::runner::osdi_path {template body file} {
    ::lacet::veriloga::check_folder $file
    set normal [file normalize $file]
    if {[regexp {\s} $normal] && [string first '$normal' $body] < 0} {
        ::lacet::fail [file dirname $normal] folder "holds a space, and the pre_osdi line of $template\
does not quote the path, move the project"
    }
}

# Deck text with the build folder and the project root written as tokens,
# so that a copy of the project (a signoff fault run) finds the entries of
# the original. Every project file that a deck loads is hashed by content
# in its header, so the token text still names each input. Both the given
# and the link-free forms of each folder are replaced.
proc ::lacet::runner::portable {text} {
    set map {}
    foreach {folder token} [list [::lacet::build_dir] "{build}" [::lacet::root] "{root}"] {
        # normalize resolves links in every part of a path but the last
        set resolved [file dirname [file normalize [file join $folder part]]]
        foreach form [lsort -unique [list [file normalize $folder] $resolved $folder]] {
            lappend map [list $form $token]
        }
    }
    # longest first, so a folder inside another is replaced before it
    set pairs {}
    foreach pair [lsort -command {apply {{a b} {expr {[string length [lindex $b 0]] - [string length [lindex $a 0]]}}}} $map] {
        lappend pairs {*}$pair
    }
    return [string map $pairs $text]
}

# Deck text of a cache entry with its tokens replaced by this checkout's folders
proc ::lacet::runner::local {text} {
    return [string map [list "{build}" [file normalize [::lacet::build_dir]] "{root}" [::lacet::root]] $text]
}

proc ::lacet::runner::hash {text} {
    return [::lacet::sha256_text [portable $text]]
}

proc ::lacet::runner::cache_dir {hash} {
    return [::lacet::build_dir cache $hash]
}

# Results file of a deck's cache entry, which names the run in messages
proc ::lacet::runner::results_path {deck} {
    return [file join [cache_dir [hash [dict get $deck text]]] results.tsv]
}

# Parse a log strictly into a dict of result names and values
proc ::lacet::runner::parse_log {log name text} {
    set results [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error\M|\mfailed!|timestep too small|no such vector|is not available|singular matrix} $line]} {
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

# Hash files with the system tool, because tcllib takes seconds for a sweep log
proc ::lacet::runner::checksums {directory names} {
    set paths [lmap name $names {file join $directory $name}]
    foreach path $paths {
        if {![file readable $path]} {
            ::lacet::fail $path file "cannot be read"
        }
    }
    if {[catch {exec sha256sum -- {*}$paths} output]} {
        ::lacet::fail $directory checksum "sha256sum failed: $output"
    }
    set sums [dict create]
    foreach line [split $output \n] name $names {
        dict set sums $name [lindex $line 0]
    }
    return $sums
}

# Title line that ngspice echoes, so its log names the deck that it ran
proc ::lacet::runner::title {hash} {
    return "* lacet deck $hash"
}

proc ::lacet::runner::names_deck {log hash} {
    return [regexp -line "^Circuit: [string map {* \\*} [title $hash]]\$" $log]
}

# Read an entry after checking every file against its checksum and its log against the hash
proc ::lacet::runner::read_cache {hash} {
    variable entry_files
    set entry [cache_dir $hash]
    set manifest [file join $entry sha256]
    set stored [::lacet::read_checksums $manifest $entry_files]
    set found [checksums $entry $entry_files]
    foreach name $entry_files {
        if {![dict exists $stored $name]} {
            ::lacet::fail $entry $name "has no checksum"
        }
        if {[dict get $stored $name] ne [dict get $found $name]} {
            ::lacet::fail $entry $name "differs from its checksum"
        }
    }
    if {[dict get $found deck.sp] ne $hash} {
        ::lacet::fail $entry deck.sp "does not hash to the entry name"
    }
    if {![names_deck [::lacet::read_text [file join $entry ngspice.log]] $hash]} {
        ::lacet::fail $entry ngspice.log "does not name the deck hash"
    }

    set path [file join $entry results.tsv]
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

    # Parse the log again with the parser of this run, so that a copy of the
    # project with another parser does not take the stored values on trust
    set log [file join $entry ngspice.log]
    set parsed [parse_log $log $hash [::lacet::read_text $log]]
    if {[lsort [dict keys $parsed]] ne [lsort [dict keys $results]]} {
        ::lacet::fail $path results "the stored names differ from those of its log as parsed now"
    }
    dict for {key value} $parsed {
        if {$value != [dict get $results $key]} {
            ::lacet::fail $path $key "stored as [dict get $results $key], its log now parses as $value"
        }
    }
    return $results
}

# Run time of a checked entry
proc ::lacet::runner::seconds {hash} {
    read_cache $hash
    set path [file join [cache_dir $hash] seconds]
    return [::lacet::number $path seconds [string trim [::lacet::read_text $path]]]
}

# Store a finished run, keeping the first entry when two workers finish the same deck
proc ::lacet::runner::store {hash text results log seconds} {
    variable entry_files
    set final [cache_dir $hash]
    set temporary $final.tmp[pid]
    try {
        file mkdir $temporary
        ::lacet::write_atomic [file join $temporary deck.sp] [portable $text]
        ::lacet::write_atomic [file join $temporary ngspice.log] $log
        ::lacet::write_atomic [file join $temporary seconds] $seconds\n
        ::lacet::write_atomic [file join $temporary results.tsv] [format_results $results]
        set sums [checksums $temporary $entry_files]
        ::lacet::write_atomic [file join $temporary sha256] \
            [join [lmap name $entry_files {format "%s  %s\n" [dict get $sums $name] $name}] ""]
    } on error {message options} {
        file delete -force $temporary
        return -options $options $message
    }
    # file rename moves a folder into an existing one, so an entry that is
    # already there is kept and the new copy is dropped
    if {[file exists $final]} {
        file delete -force $temporary
        return $final
    }
    if {[catch {file rename $temporary $final}]} {
        file delete -force $temporary
        if {![file exists [file join $final sha256]]} {
            ::lacet::fail $final cache "cannot be renamed into place"
        }
        return $final
    }
    # another process may have made the entry between the test and the rename
    set nested [file join $final [file tail $temporary]]
    if {[file exists $nested]} {
        file delete -force $nested
    }
    return $final
}

# Run folders are named by the process id, so two builds in one checkout never share one
proc ::lacet::runner::run_dir {} {
    return [::lacet::build_dir run [pid]]
}

proc ::lacet::runner::worker_dir {worker} {
    set directory [file join [run_dir] w$worker]
    file mkdir $directory
    set init [file join $directory .spiceinit]
    if {![file exists $init]} {
        variable spiceinit
        ::lacet::write_atomic $init "[join $spiceinit \n]\n"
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

    # Serve decks from checked cache entries, and never rerun over a bad one
    foreach deck $unique {
        set name [dict get $deck name]
        set hash [dict get $deck hash]
        if {[file exists [cache_dir $hash]]} {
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
    if {$workers > 0} {
        file delete -force [run_dir]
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
    try {
        set directory [worker_dir $worker]
        ::lacet::write_atomic [file join $directory deck.sp] \
            "[title [dict get $deck hash]]\n[dict get $deck text]"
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
    } on error {message} {
        stop $message
        return
    }
    fconfigure $channel -blocking 0
    set state(log,$worker) ""
    set state(start,$worker) [clock milliseconds]
    set state(channel,$worker) $channel
    incr state(running)
    fileevent $channel readable [list ::lacet::runner::collect $worker $channel $deck]
}

# Keep the first failure and end the runs still going, so a failed build stops at once
proc ::lacet::runner::stop {message} {
    variable state
    if {$state(failure) ne ""} {
        return
    }
    set state(failure) $message
    ::lacet::progress "failed: $message"
    foreach key [array names state channel,*] {
        catch {exec kill {*}[pid $state($key)]}
    }
}

# Reason for a failed close of the ngspice pipe
proc ::lacet::runner::exit_reason {options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDKILLED { return "ngspice was killed by [lindex $code 2]" }
        CHILDSTATUS { return "ngspice exited with status [lindex $code 2]" }
        default     { return "ngspice exited with an error" }
    }
}

proc ::lacet::runner::collect {worker channel deck} {
    variable state
    if {[catch {append state(log,$worker) [read $channel]} message]} {
        set eof 1
    } else {
        set eof [eof $channel]
    }
    if {!$eof} {
        return
    }
    unset state(channel,$worker)
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set stopped [expr {$state(failure) ne ""}]
    try {
        set seconds [expr {([clock milliseconds] - $state(start,$worker)) / 1000.0}]
        set name [dict get $deck name]
        set hash [dict get $deck hash]
        set directory [worker_dir $worker]
        set errors [file join $directory stderr.log]
        if {[file exists $errors]} {
            append state(log,$worker) "\n" [::lacet::read_text $errors]
        }
        set log [file join $directory ngspice.log]
        ::lacet::write_atomic $log $state(log,$worker)
        if {$status} {
            # quote the first error line, or the last line when there is none
            set lines [split [string trim $state(log,$worker)] \n]
            set quoted [lsearch -inline -regexp $lines {(?i)^\s*error\M|\merror:}]
            if {$quoted eq ""} {
                set quoted [lindex $lines end]
            }
            set reason [exit_reason $options]
            if {[string trim $quoted] ne ""} {
                append reason " ([string trim $quoted])"
            }
            ::lacet::fail $log $name $reason
        }
        if {![names_deck $state(log,$worker) $hash]} {
            ::lacet::fail $log $name "the log does not name the deck hash $hash"
        }
        set results [parse_log $log $name $state(log,$worker)]
        check_sharers $log $hash $results
        store $hash [dict get $deck text] $results $state(log,$worker) $seconds
        record $hash $results
        set state(seconds) [expr {$state(seconds) + $seconds}]
        incr state(done)
        ::lacet::progress "\[$state(done)/$state(total)\] $name [format %.1f $seconds] s"
    } on error {message} {
        # a run ended by stop has nothing more to say
        if {!$stopped} {
            stop $message
        }
    }
    incr state(running) -1
    start $worker
}
