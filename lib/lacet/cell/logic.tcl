# Switch-level cell logic

namespace eval ::lacet::logic {
    variable timingTypes {combinational three_state_enable three_state_disable}
    variable senses {negative_unate positive_unate}
}

# Settle every net for one input vector, with values 0, 1, X and Z
proc ::lacet::logic::evaluate {cell pins vector} {
    set fixed [dict create]
    foreach pin [dict get $pins power] {
        dict set fixed $pin 1
    }
    foreach pin [dict get $pins ground] {
        dict set fixed $pin 0
    }
    foreach pin [dict get $pins inputs] bit $vector {
        dict set fixed $pin $bit
    }

    # Start every other net at X
    set values [dict create]
    foreach device [dict get $cell devices] {
        foreach terminal {drain gate source} {
            set net [dict get $device $terminal]
            if {![dict exists $fixed $net]} {
                dict set values $net X
            }
        }
    }

    set limit [expr {[dict size $values] + 2}]
    for {set pass 0} {$pass < $limit} {incr pass} {
        set links [links $cell $fixed $values]
        set next [dict create]
        dict for {net value} $values {
            dict set next $net [resolve $net $fixed $links]
        }
        if {$next eq $values} {
            return [dict merge $values $fixed]
        }
        set values $next
    }
    ::lacet::fail [dict get $cell file] [dict get $cell name] \
        "switch-level evaluation does not settle for [vector_text $pins $vector]"
}

# List the channel of every device that is on (1) or may be on (X)
proc ::lacet::logic::links {cell fixed values} {
    set links [dict create]
    foreach device [dict get $cell devices] {
        set gate [dict get $device gate]
        set level [expr {[dict exists $fixed $gate] ? [dict get $fixed $gate] : [dict get $values $gate]}]
        if {$level ni {0 1}} {
            set state X
        } elseif {($level == 1) == ([dict get $device type] eq "n")} {
            set state 1
        } else {
            continue
        }
        set drain [dict get $device drain]
        set source [dict get $device source]
        dict lappend links $drain [list $source $state]
        dict lappend links $source [list $drain $state]
    }
    return $links
}

# Find the rails and inputs that reach a net, through on devices and through any device
proc ::lacet::logic::resolve {net fixed links} {
    set strong [reach $net $fixed $links 1]
    set weak [reach $net $fixed $links X]
    if {[llength $strong] > 1 || $weak ne $strong} {
        return X
    }
    if {[llength $strong] == 0} {
        return Z
    }
    return [lindex $strong 0]
}

proc ::lacet::logic::reach {net fixed links allowed} {
    set seen [dict create $net 1]
    set queue [list $net]
    set drivers {}
    while {[llength $queue]} {
        set queue [lassign $queue current]
        if {![dict exists $links $current]} {
            continue
        }
        foreach link [dict get $links $current] {
            lassign $link neighbour state
            if {$state eq "X" && $allowed ne "X"} {
                continue
            }
            if {[dict exists $fixed $neighbour]} {
                lappend drivers [dict get $fixed $neighbour]
            } elseif {![dict exists $seen $neighbour]} {
                dict set seen $neighbour 1
                lappend queue $neighbour
            }
        }
    }
    return [lsort -unique $drivers]
}

proc ::lacet::logic::vector_text {pins vector} {
    set words {}
    foreach pin [dict get $pins inputs] bit $vector {
        lappend words $pin=$bit
    }
    if {![llength $words]} {
        return "the empty input vector"
    }
    return [join $words " "]
}

proc ::lacet::logic::truth_table {cell} {
    set pins [::lacet::netlist::pins $cell]
    set inputs [dict get $pins inputs]
    set outputs [dict get $pins outputs]
    set count [llength $inputs]

    set rows {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set vector [bits $index $count]
        set values [evaluate $cell $pins $vector]
        set out [dict create]
        foreach pin $outputs {
            set value [dict get $values $pin]
            if {$value eq "X"} {
                ::lacet::fail [dict get $cell file] [dict get $cell name] \
                    "output $pin is X at [vector_text $pins $vector]"
            }
            dict set out $pin $value
        }
        lappend rows [dict create in $vector out $out]
    }
    return [dict create inputs $inputs outputs $outputs rows $rows]
}

# Spell an index in binary, first input as the most significant bit
proc ::lacet::logic::bits {index count} {
    set vector {}
    for {set position [expr {$count - 1}]} {$position >= 0} {incr position -1} {
        lappend vector [expr {($index >> $position) & 1}]
    }
    return $vector
}

proc ::lacet::logic::describe {cell} {
    set table [truth_table $cell]
    set inputs [dict get $table inputs]
    set count [llength $inputs]
    set result [dict create]
    foreach pin [dict get $table outputs] {
        set column {}
        foreach row [dict get $table rows] {
            lappend column [dict get $row out $pin]
        }

        # Split the rows into driven high, driven low and floating
        set high {}
        set floating {}
        for {set index 0} {$index < [llength $column]} {incr index} {
            switch -- [lindex $column $index] {
                1 { lappend high $index }
                Z { lappend floating $index }
            }
        }

        set function [expression $inputs [cover $count $high $floating]]
        set threeState ""
        if {[llength $floating]} {
            set threeState [expression $inputs [cover $count $floating {}]]
        }
        dict set result $pin [dict create function $function three_state $threeState \
            arcs [arcs $inputs $column]]
    }
    return $result
}

# Group the sensitised edges of one output by input, timing type and sense
proc ::lacet::logic::arcs {inputs column} {
    variable timingTypes
    variable senses
    set count [llength $inputs]
    set arcs {}
    for {set position 0} {$position < $count} {incr position} {
        set pin [lindex $inputs $position]
        set sides [lreplace $inputs $position $position]
        set weight [expr {1 << ($count - 1 - $position)}]
        set groups [dict create]

        for {set state 0} {$state < (1 << ($count - 1))} {incr state} {
            set levels [bits $state [expr {$count - 1}]]
            set side [dict create]
            foreach name $sides level $levels {
                dict set side $name $level
            }
            set index 0
            foreach name $inputs {
                set index [expr {$index * 2 + ([dict exists $side $name] ? [dict get $side $name] : 0)}]
            }
            set low [lindex $column $index]
            set high [lindex $column [expr {$index + $weight}]]

            foreach {type sense edge} [edges $low $high] {
                lassign $edge input output
                dict lappend groups [list $type $sense] \
                    [dict create input $input output $output side $side]
            }
        }

        # An input that moves the output both ways, by side state, gets one group of each
        # sense, so that a timer with the side inputs known takes the table of its own edge
        foreach type $timingTypes {
            foreach sense $senses {
                if {[dict exists $groups [list $type $sense]]} {
                    lappend arcs [dict create related_pin $pin timing_type $type timing_sense $sense \
                        edges [dict get $groups [list $type $sense]]]
                }
            }
        }
    }
    return $arcs
}

# List type, sense and edge for an output that reads LOW with the input at 0 and HIGH at 1
proc ::lacet::logic::edges {low high} {
    set word {0 fall 1 rise}
    if {$low in {0 1} && $high in {0 1} && $low != $high} {
        set sense [expr {$high == 1 ? "positive_unate" : "negative_unate"}]
        return [list \
            combinational $sense [list rise [dict get $word $high]] \
            combinational $sense [list fall [dict get $word $low]]]
    }
    if {$low eq "Z" && $high in {0 1}} {
        return [list \
            three_state_enable positive_unate [list rise [dict get $word $high]_from_z] \
            three_state_disable negative_unate [list fall [dict get {0 rise 1 fall} $high]_to_z]]
    }
    if {$high eq "Z" && $low in {0 1}} {
        return [list \
            three_state_enable negative_unate [list fall [dict get $word $low]_from_z] \
            three_state_disable positive_unate [list rise [dict get {0 rise 1 fall} $low]_to_z]]
    }
    return {}
}

# Find a minimal sum of products over the inputs, as cubes of 0, 1 and -
proc ::lacet::logic::cover {count on dontCare} {
    if {![llength $on]} {
        return {}
    }
    set primes [primes $count [concat $on $dontCare]]

    # Take the essential primes first
    set chosen {}
    foreach minterm $on {
        set holders {}
        foreach prime $primes {
            if {[covers $prime $minterm $count]} {
                lappend holders $prime
            }
        }
        if {[llength $holders] == 1 && [lindex $holders 0] ni $chosen} {
            lappend chosen [lindex $holders 0]
        }
    }
    set left [uncovered $chosen $on $count]
    set candidates {}
    foreach prime $primes {
        if {$prime ni $chosen && [llength [uncovered [list $prime] $left $count]] < [llength $left]} {
            lappend candidates $prime
        }
    }

    # Search the rest by size, then by literal count, then by order
    for {set size 0} {$size <= [llength $candidates]} {incr size} {
        set best {}
        foreach subset [combinations $candidates $size] {
            if {[llength [uncovered $subset $left $count]]} {
                continue
            }
            set products [order [concat $chosen $subset]]
            if {$best eq "" || [better $products $best]} {
                set best $products
            }
        }
        if {$best ne ""} {
            return $best
        }
    }
    error "no cover found"
}

proc ::lacet::logic::primes {count minterms} {
    set current [dict create]
    foreach minterm [lsort -integer -unique $minterms] {
        dict set current [join [bits $minterm $count] ""] 1
    }
    set primes {}
    while {[dict size $current]} {
        set next [dict create]
        set merged [dict create]
        set cubes [dict keys $current]
        foreach first $cubes {
            foreach second $cubes {
                set joined [merge $first $second]
                if {$joined ne ""} {
                    dict set next $joined 1
                    dict set merged $first 1
                    dict set merged $second 1
                }
            }
        }
        foreach cube $cubes {
            if {![dict exists $merged $cube]} {
                lappend primes $cube
            }
        }
        set current $next
    }
    return $primes
}

# Join two cubes that differ in exactly one bound position
proc ::lacet::logic::merge {first second} {
    set difference -1
    for {set position 0} {$position < [string length $first]} {incr position} {
        set a [string index $first $position]
        set b [string index $second $position]
        if {$a eq $b} {
            continue
        }
        if {$a eq "-" || $b eq "-" || $difference >= 0} {
            return ""
        }
        set difference $position
    }
    if {$difference < 0} {
        return ""
    }
    return [string replace $first $difference $difference -]
}

proc ::lacet::logic::covers {cube minterm count} {
    foreach want [split $cube ""] bit [bits $minterm $count] {
        if {$want ne "-" && $want != $bit} {
            return 0
        }
    }
    return 1
}

proc ::lacet::logic::uncovered {cubes minterms count} {
    set left {}
    foreach minterm $minterms {
        set hit 0
        foreach cube $cubes {
            if {[covers $cube $minterm $count]} {
                set hit 1
                break
            }
        }
        if {!$hit} {
            lappend left $minterm
        }
    }
    return $left
}

proc ::lacet::logic::combinations {items size} {
    if {$size == 0} {
        return [list {}]
    }
    set result {}
    for {set index 0} {$index <= [llength $items] - $size} {incr index} {
        set head [lindex $items $index]
        foreach rest [combinations [lrange $items [expr {$index + 1}] end] [expr {$size - 1}]] {
            lappend result [linsert $rest 0 $head]
        }
    }
    return $result
}

# Sort products with negative literals before positive ones before absent ones, input by input
proc ::lacet::logic::order {cubes} {
    set keyed {}
    foreach cube $cubes {
        lappend keyed [list [string map {- 2} $cube] $cube]
    }
    set sorted {}
    foreach entry [lsort -index 0 $keyed] {
        lappend sorted [lindex $entry 1]
    }
    return $sorted
}

proc ::lacet::logic::better {products best} {
    set literals [string length [string map {- ""} [join $products ""]]]
    set bestLiterals [string length [string map {- ""} [join $best ""]]]
    if {$literals != $bestLiterals} {
        return [expr {$literals < $bestLiterals}]
    }
    return [expr {[string compare [string map {- 2} $products] [string map {- 2} $best]] < 0}]
}

# Write cubes in Liberty syntax, like (!A&B) | (C)
proc ::lacet::logic::expression {inputs cubes} {
    if {![llength $cubes]} {
        return 0
    }
    set products {}
    foreach cube $cubes {
        set literals {}
        foreach want [split $cube ""] pin $inputs {
            switch -- $want {
                0 { lappend literals !$pin }
                1 { lappend literals $pin }
            }
        }
        if {![llength $literals]} {
            return 1
        }
        lappend products "([join $literals &])"
    }
    return [join $products " | "]
}
