# Common helpers

package require Tcl 8.6
package require sha256

namespace eval ::lacet {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Stop with a message naming the file and the item
proc ::lacet::fail {file item message} {
    return -code error -errorcode [list LACET INPUT $file $item] "$file: $item: $message"
}

proc ::lacet::root {} {
    variable root
    return $root
}

proc ::lacet::build_dir {args} {
    set base [expr {[info exists ::env(LACET_BUILD)] ? $::env(LACET_BUILD) : [file join [root] build]}]
    return [file join $base {*}$args]
}

proc ::lacet::read_text {path} {
    if {![file readable $path]} {
        fail $path file "cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a sha256sum manifest of the named files into a dict of name and sum
proc ::lacet::read_checksums {path names} {
    set sums [dict create]
    set number 0
    foreach line [split [string trimright [read_text $path] \n] \n] {
        incr number
        if {![regexp {^([0-9a-f]{64})  (\S+)$} $line -> sum name] || $name ni $names
                || [dict exists $sums $name]} {
            fail $path "line $number" "unparsable checksum line: $line"
        }
        dict set sums $name $sum
    }
    return $sums
}

# Leave a file alone when its text is unchanged, so make does not redo what follows from it
proc ::lacet::write_if_changed {path text} {
    if {![file exists $path] || [read_text $path] ne $text} {
        write_atomic $path $text
    }
}

# Write under a temporary name and rename, so a stopped run leaves no half-written file
proc ::lacet::write_atomic {path text} {
    set temporary $path.tmp[pid]
    try {
        file mkdir [file dirname $path]
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } on error {message options} {
        if {[info exists channel]} {
            catch {close $channel}
        }
        file delete -force $temporary
        fail $path write "cannot be written: [system_reason $options $message]"
    }
    return $path
}

# Give the system's words for a failed file operation, without Tcl's channel name
proc ::lacet::system_reason {options message} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX" && [llength $code] >= 3} {
        return [lindex $code 2]
    }
    return $message
}

proc ::lacet::sha256_file {path} {
    if {![file readable $path]} {
        fail $path file "cannot be read for hashing"
    }
    # tcllib hashes in Tcl, which takes 11 s for the kit's model files, so
    # the system tool hashes them, and the hash of each file is kept with
    # its bytes and reused only while the bytes read now are the same
    variable file_hashes
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set key [file normalize $path]
    if {[info exists file_hashes($key)] && [lindex $file_hashes($key) 0] eq $bytes} {
        return [lindex $file_hashes($key) 1]
    }
    if {[catch {exec sha256sum -- $path} output] || ![regexp {^([0-9a-f]{64}) } $output -> hash]} {
        fail $path file "sha256sum failed: $output"
    }
    set file_hashes($key) [list $bytes $hash]
    return $hash
}

proc ::lacet::sha256_text {text} {
    return [::sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

proc ::lacet::jobs {} {
    if {[info exists ::env(LACET_JOBS)] && $::env(LACET_JOBS) ne ""} {
        set jobs $::env(LACET_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            fail LACET_JOBS value "must be a positive integer, not '$jobs'"
        }
        return $jobs
    }
    if {[catch {exec nproc} cores]} {
        return 2
    }
    return $cores
}

proc ::lacet::progress {message} {
    puts stdout $message
    flush stdout
}

# Check that a value is a finite decimal number, so Inf, NaN, 1e999 and 0x10 all
# fail, and read it with scan, because expr takes 010 for octal
proc ::lacet::number {file item value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %g%c number extra] != 1 || abs($number) > 1.7976931348623157e308} {
        fail $file $item "not a finite number: '$value'"
    }
    return $number
}

# Integers from 0 below a count
proc ::lacet::iota {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

# Result names key_n of a deck that prints some keys at each of its points
proc ::lacet::point_keys {count keys} {
    set names {}
    for {set n 0} {$n < $count} {incr n} {
        foreach key $keys {
            lappend names ${key}_$n
        }
    }
    return $names
}

# Rise or fall, the word of an edge
proc ::lacet::edge_word {edge} {
    return [expr {[string match rise* $edge] ? "rise" : "fall"}]
}

# Thresholds in volts for one edge
proc ::lacet::levels {header edge} {
    set vdd [dict get $header vdd]
    set word [::lacet::edge_word $edge]
    set lower [dict get $header slew_lower_threshold_pct_$word]
    set upper [dict get $header slew_upper_threshold_pct_$word]
    return [dict create \
        input [expr {$vdd * [dict get $header input_threshold_pct_$word] / 100.0}] \
        output [expr {$vdd * [dict get $header output_threshold_pct_$word] / 100.0}] \
        lower [expr {$vdd * $lower / 100.0}] \
        upper [expr {$vdd * $upper / 100.0}] \
        span [expr {($upper - $lower) / 100.0}]]
}
