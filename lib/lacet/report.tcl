# Report dispatch and the pending-list check

namespace eval ::lacet::report {
    # Checks and figures that judge accuracy, which never stand on the pending list
    variable accuracy {arcs reference unseen path_error held_out median}

    # Cells whose arcs item signoff cannot serve: a three-state output, which its
    # arcs bench loads with the whole index while OpenSTA adds the pin's capacitance
    variable tool_cells {sky130_fd_sc_hd__ebufn_2}
}

# Commit, time and machine of a run; the generated reports themselves do not count as changes
proc ::lacet::report::run_line {} {
    if {[catch {exec git -C [::lacet::root] rev-parse --short HEAD} commit]
            || [catch {exec git -C [::lacet::root] status --porcelain --untracked-files=no -- . \
                    :!doc/reports :!signoff/lacet_devices.toml} status]} {
        ::lacet::fail [::lacet::root] git "cannot name the commit of this run"
    }
    set dirty [expr {$status ne "" ? " with uncommitted changes" : ""}]
    set cores [exec nproc]
    return "commit $commit$dirty, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, $cores cores, LACET_JOBS [::lacet::jobs]"
}

proc ::lacet::report::write {name} {
    switch -- $name {
        budget  { set text [budget] }
        kit     { set text [kit] }
        status  { set text [::lacet::status::text] }
        terms   { set text [terms] }
        acm     { set text [acm] }
        devices {
            set figures [lmap device [::lacet::devices::set] {::lacet::devbench::figures [dict get $device name]}]
            set text [devices $figures]
            set configuration [file join [::lacet::root] signoff lacet_devices.toml]
            ::lacet::write_atomic $configuration [devices_toml $figures]
            ::lacet::progress "wrote $configuration"
        }
        default { ::lacet::fail report $name "unknown report" }
    }
    set file [expr {$name eq "devices" ? "device-fit" : $name}]
    set path [file join [::lacet::root] doc reports $file.md]
    ::lacet::write_atomic $path $text
    ::lacet::progress "wrote $path"
}

# Split signoff/pending into rows of key and reason
proc ::lacet::report::pending_rows {path} {
    set rows {}
    set number 0
    foreach line [split [::lacet::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            ::lacet::fail $path "line $number" "a row needs a key and a reason"
        }
        lappend rows [list $key $reason $number]
    }
    return $rows
}

# Fail when a pending row names an accuracy check or figure. The one exception
# is signoff's own arcs item of a three-state cell where the reason says that
# signoff itself cannot serve it ('tool:'); the project's figures of that cell
# still gate.
proc ::lacet::report::check_pending {path} {
    variable accuracy
    variable tool_cells
    set offending {}
    set tools 0
    foreach row [pending_rows $path] {
        lassign $row key reason number
        set parts [split $key :]
        if {[llength $parts] == 3 && [lindex $parts 1] eq "arcs" && [regexp {^([^/*]+)/} [lindex $parts 2] -> cell]
                && $cell in $tool_cells && [string match "tool: *" $reason]} {
            incr tools
            continue
        }
        foreach word $accuracy {
            if {[lindex $parts 1] eq $word || [string match *$word* [join [lrange $parts 1 end] :]]} {
                lappend offending "line $number: $key"
                break
            }
        }
    }
    if {[llength $offending]} {
        ::lacet::fail $path "accuracy figure" "stands on the pending list: [join $offending {; }]"
    }

    # A fault that a configuration beside the list plants is built
    set built [dict create]
    foreach configuration [glob -nocomplain -directory [file dirname $path] *.toml] {
        foreach line [split [::lacet::read_text $configuration] \n] {
            if {[regexp {^\s*\[\[fault\]\]} $line]} {
                set inFault 1
            } elseif {[regexp {^\s*\[} $line]} {
                set inFault 0
            } elseif {[info exists inFault] && $inFault && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                dict set built $name [file tail $configuration]
            }
        }
        unset -nocomplain inFault
    }
    foreach row [pending_rows $path] {
        lassign $row key reason number
        if {[regexp {^[^:]+:fault:(.+)$} $key -> name] && [dict exists $built $name]} {
            ::lacet::fail $path "line $number" "$key is built: [dict get $built $name] plants the fault $name"
        }
    }
    set words [expr {$tools ? ", $tools of them signoff's arcs item of a cell that signoff cannot serve" : ""}]
    ::lacet::progress "$path: [llength [pending_rows $path]] rows, none names an accuracy figure$words"
    set kinds [dict create misses 0 built 0 open 0]
    foreach row [pending_rows $path] {
        set reason [lindex $row 1]
        if {[string match "misses:*" $reason]} {
            dict incr kinds misses
        } elseif {[string match "not built yet*" $reason]} {
            dict incr kinds built
        } else {
            dict incr kinds open
        }
    }
    ::lacet::progress "not met yet: [dict get $kinds misses] parts that miss their limit (measured errors above),\
[dict get $kinds built] parts not built yet, [dict get $kinds open] other open items"
}

proc ::lacet::report::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}
