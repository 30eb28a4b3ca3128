# Cell netlists

namespace eval ::lacet::netlist {
    variable prefix sky130_fd_pr__
    variable channels {
        nfet_01v8      n
        nfet_01v8_lvt  n
        nfet_g5v0d10v5 n
        pfet_01v8      p
        pfet_01v8_hvt  p
        pfet_01v8_lvt  p
        pfet_g5v0d10v5 p
    }
    variable scales {
        t {* 1e12} g {* 1e9} meg {* 1e6} k {* 1e3}
        m {/ 1e3} u {/ 1e6} n {/ 1e9} p {/ 1e12} f {/ 1e15}
    }
    variable powerPins {VPWR VPB}
    variable groundPins {VGND VNB}
}

# Give the flavour of a model, or an empty string
proc ::lacet::netlist::lookup {model} {
    variable prefix
    variable channels
    set name [string range $model [string length $prefix] end]
    if {![string equal -length [string length $prefix] $prefix $model]
            || ![dict exists $channels $name]} {
        return ""
    }
    return $name
}

proc ::lacet::netlist::flavour {model} {
    set name [lookup $model]
    if {$name eq ""} {
        ::lacet::fail model $model "maps to no transistor flavour"
    }
    return $name
}

proc ::lacet::netlist::channel {flavour} {
    variable channels
    if {![dict exists $channels $flavour]} {
        ::lacet::fail flavour $flavour "is not a known transistor flavour"
    }
    return [dict get $channels $flavour]
}

# Convert a SPICE length under scale=1e-6 to micrometres
proc ::lacet::netlist::micrometres {file item text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        ::lacet::fail $file $item "not a length: '$text'"
    }
    set value [::lacet::number $file $item $mantissa]
    if {$suffix eq ""} {
        return $value
    }

    # Divide for the small suffixes, so 650000u gives exactly 0.65
    lassign [dict get $scales [string tolower $suffix]] operator factor
    return [::tcl::mathop::$operator $value $factor]
}

# Join continuation lines, keeping the file line of each start
proc ::lacet::netlist::logical_lines {lines first} {
    set result {}
    set number $first
    foreach line $lines {
        if {[string index $line 0] eq "+" && [llength $result]} {
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
        } else {
            lappend result [list $number $line]
        }
        incr number
    }
    return $result
}

proc ::lacet::netlist::full_name {cell} {
    if {[string first __ $cell] < 0} {
        return ${::lacet::kit::library}__$cell
    }
    return $cell
}

proc ::lacet::netlist::read_cell {spicePath cell} {
    set name [full_name $cell]
    set lines [split [::lacet::read_text $spicePath] \n]

    # Find the subcircuit
    set start -1
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found] && $found eq $name} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        ::lacet::fail $spicePath $name "cell not in the netlist file"
    }

    # Find its end, with continuation lines of the header
    set stop -1
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set stop $index
            break
        }
        if {[regexp -nocase {^\s*\.subckt\M} $line]} {
            ::lacet::fail $spicePath $name \
                "subcircuit has no .ends before the next .subckt on line [expr {$index + 1}]"
        }
    }
    if {$stop < 0} {
        ::lacet::fail $spicePath $name "subcircuit has no .ends before the end of the file"
    }
    set body [lrange $lines $start $stop]
    set text "[join $body \n]\n"

    # Read the header and the transistors
    set logical [logical_lines [lrange $body 0 end-1] [expr {$start + 1}]]
    set header [lindex $logical 0 1]
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    if {[llength $ports] == 0 || [lsearch -glob $ports *=*] >= 0} {
        ::lacet::fail $spicePath "$name line [expr {$start + 1}]" "cannot parse the .subckt line"
    }
    set devices {}
    foreach entry [lrange $logical 1 end] {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend devices [read_device $spicePath $name $number $line]
    }

    return [dict create name $name ports $ports devices $devices text $text file $spicePath]
}

proc ::lacet::netlist::read_device {file cell number line} {
    set tokens [regexp -all -inline {\S+} $line]
    set nodes {}
    set parameters {}
    foreach token $tokens {
        if {[regexp {^([^=]+)=(.+)$} $token -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            set nodes {}
            break
        } else {
            lappend nodes $token
        }
    }
    set device [lindex $tokens 0]
    set item "$cell line $number"
    if {[llength $nodes] != 6 || ![string match -nocase {[xm]*} $device]} {
        ::lacet::fail $file $item "cannot parse '$line'"
    }
    lassign $nodes device drain gate source bulk model
    set item "$cell $device"

    # Check the model and the geometry
    set flavour [lookup $model]
    if {$flavour eq ""} {
        ::lacet::fail $file $item "model $model on line $number maps to no transistor flavour"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            ::lacet::fail $file $item "no $key= on line $number"
        }
    }
    set width [micrometres $file "$item w" [dict get $parameters w]]
    set length [micrometres $file "$item l" [dict get $parameters l]]
    if {$width <= 0 || $length <= 0} {
        ::lacet::fail $file $item "width and length on line $number must be positive"
    }

    return [dict create name $device drain $drain gate $gate source $source bulk $bulk \
        model $model flavour $flavour type [channel $flavour] \
        w $width l $length line $number]
}

proc ::lacet::netlist::write_copy {cell path} {
    return [::lacet::write_atomic $path [dict get $cell text]]
}

proc ::lacet::netlist::pins {cell} {
    variable powerPins
    variable groundPins
    set name [dict get $cell name]

    # Collect the gate and channel nets
    set gates {}
    set channelNets {}
    foreach device [dict get $cell devices] {
        dict set gates [dict get $device gate] 1
        dict set channelNets [dict get $device drain] 1
        dict set channelNets [dict get $device source] 1
    }

    set inputs {}
    set outputs {}
    set power {}
    set ground {}
    foreach port [dict get $cell ports] {
        if {$port in $powerPins} {
            lappend power $port
        } elseif {$port in $groundPins} {
            lappend ground $port
        } elseif {[dict exists $channelNets $port]} {
            lappend outputs $port
        } elseif {[dict exists $gates $port]} {
            lappend inputs $port
        } else {
            ::lacet::fail [dict get $cell file] "$name $port" "port reaches no transistor gate, drain or source"
        }
    }
    set power [lsort -command [list order $powerPins] $power]
    set ground [lsort -command [list order $groundPins] $ground]
    return [dict create inputs $inputs outputs $outputs power $power ground $ground]
}

proc ::lacet::netlist::order {reference first second} {
    return [expr {[lsearch -exact $reference $first] - [lsearch -exact $reference $second]}]
}
