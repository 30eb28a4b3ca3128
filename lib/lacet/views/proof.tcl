# Proof of the Verilog and SDF views

namespace eval ::lacet::proof {
    # OpenSTA's splash, which -no_splash normally keeps away
    variable banner {
        {^OpenSTA \S+ .*Copyright}
        {^License GPLv3}
        {^This is free software, and you are free to change and redistribute it$}
        {^under certain conditions; type `show_copying' for details\.\s*$}
        {^This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'\.$}
    }

    # Time each testbench leaves an edge to settle, in library time units
    variable window 10
}

# Find a tool on PATH as it is now, where auto_execok would keep an earlier answer
proc ::lacet::proof::tool {name} {
    foreach directory [split $::env(PATH) :] {
        set path [file join $directory $name]
        if {$directory ne "" && [file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    ::lacet::fail $name tool "is not installed (not found on PATH)"
}

proc ::lacet::proof::require {path} {
    if {![file readable $path]} {
        ::lacet::fail $path file "cannot be read"
    }
    return $path
}

# Sort OpenSTA's output into blank lines, the banner and the echo of each
# command in order. Any other line is unclassified. A command without its
# echo did not finish, so empty output fails too.
proc ::lacet::proof::classify {output commands} {
    variable banner
    set next 0
    set unclassified {}
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} continue
        if {$next < [llength $commands] && $line eq "% [lindex $commands $next]"} {
            incr next
            continue
        }
        set known 0
        foreach pattern $banner {
            if {[regexp -- $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            lappend unclassified $line
        }
    }
    set missing [lrange $commands $next end]
    return [dict create unclassified $unclassified missing $missing \
        pass [expr {![llength $unclassified] && ![llength $missing]}]]
}

# Words for what a run got wrong
proc ::lacet::proof::problems {run} {
    set words {}
    if {[dict get $run code] != 0} {
        lappend words "exit code [dict get $run code]"
    }
    foreach line [dict get $run unclassified] {
        lappend words "unclassified line '$line'"
    }
    if {[llength [dict get $run missing]]} {
        lappend words "no echo of '[lindex [dict get $run missing] 0]'"
    }
    return [join $words {, }]
}

# Run commands through OpenSTA, each followed by its echo, and sort the output
proc ::lacet::proof::opensta {directory name commands} {
    set sta [tool sta]
    set lines {}
    foreach command $commands {
        lappend lines $command [list puts "% $command"]
    }
    set script [::lacet::write_atomic [file join $directory $name.sta.tcl] "[join $lines \n]\n"]
    set code 0
    if {[catch {exec $sta -no_init -no_splash -exit $script 2>@1} output options]} {
        set code 1
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorCode 2]
            regsub {\n?child process exited abnormally$} $output "" output
        } elseif {[lindex $errorCode 0] ne "NONE"} {
            ::lacet::fail $script sta "OpenSTA did not run: $output"
        }
    }
    ::lacet::write_atomic [file join $directory $name.sta.txt] $output\n
    set run [classify $output $commands]
    dict set run code $code
    dict set run output $output
    dict set run script $script
    dict set run pass [expr {[dict get $run pass] && $code == 0}]
    return $run
}

# Read a Liberty, a design and its SDF into OpenSTA
proc ::lacet::proof::read_check {liberty verilog top sdf directory name} {
    foreach path [list $liberty $verilog $sdf] {
        require $path
    }
    return [opensta $directory $name [list "read_liberty [file normalize $liberty]" \
        "read_verilog [file normalize $verilog]" "link_design $top" "read_sdf [file normalize $sdf]"]]
}

# Design of one instance of a cell, for OpenSTA to read its SDF onto
proc ::lacet::proof::wrapper {cell} {
    set pins [concat [dict get $cell inputs] [dict keys [dict get $cell outputs]]]
    set lines [list "module top ([join $pins {, }]);"]
    foreach pin [dict get $cell inputs] {
        lappend lines "  input $pin;"
    }
    foreach pin [dict keys [dict get $cell outputs]] {
        lappend lines "  output $pin;"
    }
    set connections [join [lmap pin $pins {string cat . $pin ( $pin )}] {, }]
    lappend lines "  [dict get $cell name] $::lacet::verilog::instance ($connections);" "endmodule"
    return "[join $lines \n]\n"
}

# Level of an output for input levels, Z where the three-state condition holds
proc ::lacet::proof::level {cell pin levels} {
    set output [dict get $cell outputs $pin]
    if {[dict exists $output three_state_tree] && [::lacet::verilog::evaluate [dict get $output three_state_tree] $levels]} {
        return z
    }
    return [::lacet::verilog::evaluate [dict get $output function_tree] $levels]
}

# Every input edge that a timing group's tables time, with its side inputs at
# each sensitising state of the Liberty function
proc ::lacet::proof::cases {path cell} {
    set name [dict get $cell name]
    set groups [::lacet::verilog::groups $path $cell]
    set arcs [dict create]
    dict for {pin description} [::lacet::verilog::logic $cell] {
        foreach arc [dict get $description arcs] {
            dict set arcs [list $pin [dict get $arc related_pin] [dict get $arc timing_type] [dict get $arc timing_sense]] \
                [dict get $arc edges]
        }
    }

    set cases {}
    set used [dict create]
    foreach group $groups {
        set key [list [dict get $group output] [dict get $group related_pin] [dict get $group timing_type] [dict get $group timing_sense]]
        set item "$name [dict get $group output] from [dict get $group related_pin] ([lrange $key 2 3])"
        if {![dict exists $arcs $key]} {
            ::lacet::fail $path $item "no input state of the Liberty function sensitises this group"
        }
        dict set used $key 1
        set covered [dict create]
        foreach edge [dict get $arcs $key] {
            set side [dict get $edge side]
            set input [dict get $edge input]
            set before [dict merge $side [dict create [dict get $group related_pin] [expr {$input eq "rise" ? 0 : 1}]]]
            set after [dict merge $side [dict create [dict get $group related_pin] [expr {$input eq "rise" ? 1 : 0}]]]
            set start [level $cell [dict get $group output] $before]
            set end [level $cell [dict get $group output] $after]
            set table [expr {$end eq "1" || ($end eq "z" && $start eq "0") ? "cell_rise" : "cell_fall"}]
            dict set covered $table 1
            lappend cases [dict create cell $name output [dict get $group output] \
                related_pin [dict get $group related_pin] timing_type [dict get $group timing_type] \
                timing_sense [dict get $group timing_sense] input $input side $side before $before \
                start $start end $end table $table delay [dict get $group $table]]
        }
        foreach table {cell_rise cell_fall} {
            if {![dict exists $covered $table]} {
                ::lacet::fail $path $item "no input edge of the Liberty function times $table"
            }
        }
    }
    foreach key [dict keys $arcs] {
        if {![dict exists $used $key]} {
            ::lacet::fail $path "$name [lindex $key 0] from [lindex $key 1]" "the Liberty function sensitises [lrange $key 2 3], which has no timing group"
        }
    }
    return $cases
}

# Delay in precision steps, as the views write it
proc ::lacet::proof::steps {value digits} {
    set text [format %.${digits}f $value]
    scan [string map {. ""} $text] %lld steps
    return $steps
}

# Testbench of one cell, with one instance timed by its specify block and one by its SDF
proc ::lacet::proof::testbench {cell cases sdf timing} {
    variable window
    set name [dict get $cell name]
    set precision [dict get $timing precision]
    set wait [expr {$window * 10 ** [dict get $timing digits]}]
    set inputs [dict get $cell inputs]
    set outputs [dict keys [dict get $cell outputs]]
    set lines [list "// Testbench of $name" "`timescale $precision/$precision" "" "module tb;" \
        "  reg [join $inputs {, }];"]
    foreach instance {spec dut} {
        lappend lines "  wire [join [lmap pin $outputs {string cat ${instance}_ $pin}] {, }];"
    }
    foreach instance {spec dut} {
        set connections [concat [lmap pin $inputs {string cat . $pin ( $pin )}] \
            [lmap pin $outputs {string cat . $pin ( ${instance}_ $pin )}]]
        lappend lines "  $name $instance ([join $connections {, }]);"
    }
    lappend lines ""
    foreach instance {spec dut} {
        foreach pin $outputs {
            lappend lines "  always @(${instance}_$pin) \$display(\"change $instance $pin %b %0d\", ${instance}_$pin, \$time);"
        }
    }

    # Set the state, settle, drive the edge and settle again
    lappend lines "" "  initial begin" "    \$sdf_annotate(\"[file normalize $sdf]\", tb);"
    set number 0
    foreach case $cases {
        set pin [dict get $case output]
        set related [dict get $case related_pin]
        lappend lines "    // $related [dict get $case input] to $pin, [dict get $case timing_type] [dict get $case timing_sense], [::lacet::char::side_text [dict get $case side]]"
        lappend lines "    [join [lmap {input level} [dict get $case before] {string cat $input " = " $level ";"}] { }]"
        lappend lines "    #$wait \$display(\"edge $number %0d %b %b\", \$time, spec_$pin, dut_$pin);"
        lappend lines "    $related = [expr {[dict get $case input] eq "rise" ? 1 : 0}];"
        lappend lines "    #$wait \$display(\"end $number %0d\", \$time);"
        incr number
    }
    lappend lines "  end" "endmodule"
    return "[join $lines \n]\n"
}

# Compile and run a testbench with Icarus, which must say nothing but the testbench's lines
proc ::lacet::proof::icarus {directory name sources} {
    set iverilog [tool iverilog]
    set vvp [tool vvp]
    foreach source $sources {
        require $source
    }
    set binary [file join $directory $name.vvp]
    if {[catch {exec $iverilog -gspecify -ginterconnect -Tmax -o $binary {*}$sources 2>@1} output] || [string trim $output] ne ""} {
        ::lacet::fail $binary iverilog "compile failed or warned: [string trim $output]"
    }
    if {[catch {exec $vvp -n $binary 2>@1} output]} {
        ::lacet::fail $binary vvp "simulation failed: $output"
    }
    ::lacet::write_atomic [file join $directory $name.log] $output\n
    return $output
}

# Read the testbench lines into windows of output changes, one per edge
proc ::lacet::proof::windows {output source} {
    set windows [dict create]
    set open ""
    set number 0
    foreach line [split [string trim $output] \n] {
        incr number
        if {[regexp {^edge (\d+) (\d+) ([01xz]) ([01xz])$} $line -> case time spec dut]} {
            if {$open ne "" || [dict exists $windows $case]} {
                ::lacet::fail $source "line $number" "edge $case out of order"
            }
            set open $case
            dict set windows $case [dict create start $time levels [dict create spec $spec dut $dut] changes {}]
        } elseif {[regexp {^end (\d+) (\d+)$} $line -> case time]} {
            if {$open ne $case} {
                ::lacet::fail $source "line $number" "end $case without its edge"
            }
            dict set windows $case end $time
            set open ""
        } elseif {[regexp {^change (\S+) (\S+) ([01xz]) (\d+)$} $line -> instance net level time]} {
            if {$open ne ""} {
                set changes [dict get $windows $open changes]
                dict set windows $open changes [linsert $changes end [list $instance $net $level $time]]
            }
        } else {
            ::lacet::fail $source "line $number" "unclassified simulator output: $line"
        }
    }
    if {$open ne ""} {
        ::lacet::fail $source "edge $open" "the simulation ended inside its window"
    }
    return $windows
}

# Measure one cell's delays through its specify block and its SDF
proc ::lacet::proof::cell {path cell verilog sdf directory timing} {
    set name [dict get $cell name]
    set digits [dict get $timing digits]
    set cases [cases $path $cell]
    file mkdir $directory
    set bench [::lacet::write_atomic [file join $directory tb.v] [testbench $cell $cases $sdf $timing]]
    set output [icarus $directory tb [list $verilog $bench]]
    set windows [windows $output [file join $directory tb.log]]

    set rows {}
    set number 0
    foreach case $cases {
        set item "$name [dict get $case related_pin] [dict get $case input] to [dict get $case output] ([::lacet::char::side_text [dict get $case side]])"
        if {![dict exists $windows $number end]} {
            ::lacet::fail [file join $directory tb.log] $item "no window for edge $number"
        }
        set window [dict get $windows $number]
        foreach instance {spec dut} {
            if {[dict get $window levels $instance] ne [dict get $case start]} {
                ::lacet::fail [file join $directory tb.log] "$item, $instance" \
                    "output at [dict get $window levels $instance] before the edge, not [dict get $case start]"
            }
            set changes [lmap change [dict get $window changes] {
                expr {[lrange $change 0 1] eq [list $instance [dict get $case output]] ? $change : [continue]}}]
            if {[llength $changes] != 1 || [lindex $changes 0 2] ne [dict get $case end]} {
                ::lacet::fail [file join $directory tb.log] "$item, $instance" \
                    "expected one change to [dict get $case end], saw: [join [lmap change $changes {lindex $change 2}] {, }]"
            }
            set measured [expr {[lindex $changes 0 3] - [dict get $window start]}]
            set expected [steps [dict get $case delay] $digits]
            lappend rows [dict create cell $name instance $instance output [dict get $case output] \
                related_pin [dict get $case related_pin] timing_type [dict get $case timing_type] \
                timing_sense [dict get $case timing_sense] table [dict get $case table] \
                input [dict get $case input] side [::lacet::char::side_text [dict get $case side]] \
                liberty [format %.${digits}f [dict get $case delay]] \
                icarus [format %.${digits}f [expr {$measured / 10.0 ** $digits}]] \
                steps [expr {$measured - $expected}]]
        }
        incr number
    }
    return $rows
}

# Stage delays on each OpenSTA path, by input edge, from report_checks -format full
proc ::lacet::proof::stage_delays {output source} {
    set paths [dict create]
    set edge ""
    set number 0
    foreach line [split $output \n] {
        incr number
        if {[regexp {^\s*$|^-+$|^(Startpoint|Endpoint|Path Group|Path Type): |^\s+Delay\s+Time\s+Description$|^\(Path is unconstrained\)$|^% } $line]
                || [regexp {^\s+-?[0-9.]+\s+data arrival time$} $line]
                || [regexp {^\s+-?[0-9.]+\s+-?[0-9.]+ [v^] input external delay$} $line]} {
            continue
        }
        if {[regexp {^\s+(-?[0-9.]+)\s+(-?[0-9.]+) ([v^]) (\S+) \((\S+)\)$} $line -> delay - direction pin cell]} {
            set word [dict get {^ rise v fall} $direction]
            if {$pin eq "in"} {
                set edge $word
                if {[dict exists $paths $edge]} {
                    ::lacet::fail $source "line $number" "a second path from a $edge of in"
                }
                dict set paths $edge {}
            } elseif {$edge eq ""} {
                ::lacet::fail $source "line $number" "stage before the path's start: $line"
            } elseif {$pin ne "out"} {
                dict lappend paths $edge [list $pin $word [::lacet::number $source "line $number" $delay]]
            }
            continue
        }
        ::lacet::fail $source "line $number" "unclassified OpenSTA output: $line"
    }
    foreach edge {rise fall} {
        if {![dict exists $paths $edge]} {
            ::lacet::fail $source paths "no path from a $edge of in"
        }
    }
    return $paths
}

# Testbench of the chain with its SDF, each net's change timed on a rising and a falling input
proc ::lacet::proof::chain_bench {stages sdf timing} {
    variable window
    set precision [dict get $timing precision]
    set wait [expr {$window * 10 ** [dict get $timing digits]}]
    set count [llength $stages]
    set lines [list "// Testbench of the chain" "`timescale $precision/$precision" "" "module tb;" \
        "  reg in;" "  wire out;" "  chain dut (.in(in), .out(out));" ""]
    for {set k 0} {$k <= $count} {incr k} {
        set net [::lacet::path::net $k $count]
        set signal [expr {$k == 0 || $k == $count ? $net : "dut.$net"}]
        lappend lines "  always @($signal) \$display(\"change chain $net %b %0d\", $signal, \$time);"
    }
    lappend lines "" "  initial begin" "    \$sdf_annotate(\"[file normalize $sdf]\", dut);" "    in = 0;"
    set number 0
    foreach level {1 0} {
        lappend lines "    #$wait \$display(\"edge $number %0d %b %b\", \$time, out, out);" "    in = $level;" \
            "    #$wait \$display(\"end $number %0d\", \$time);"
        incr number
    }
    lappend lines "  end" "endmodule"
    return "[join $lines \n]\n"
}

# Time the chain stage by stage in Icarus with its SDF against OpenSTA's paths
proc ::lacet::proof::chain {path cells verilogFolder sdf directory timing} {
    set digits [dict get $timing digits]
    set stages [::lacet::verilog::stages $cells]
    set verilog [require [file join $verilogFolder chain.v]]
    if {[::lacet::read_text $verilog] ne [::lacet::path::verilog $stages]} {
        ::lacet::fail $verilog chain "differs from the chain of the library's cell list"
    }
    file mkdir $directory

    # Report both paths at the point the SDF was written for
    lassign [::lacet::verilog::chain_point $cells $stages] slew load
    set commands [list "read_liberty [file normalize $path]" "read_verilog [file normalize $verilog]" \
        "link_design chain" "set_input_transition $slew \[get_ports in\]" "set_load $load \[get_ports out\]" \
        "report_checks -unconstrained -rise_to \[get_ports out\] -format full -digits $digits" \
        "report_checks -unconstrained -fall_to \[get_ports out\] -format full -digits $digits"]
    set run [opensta $directory chain_paths $commands]
    if {[dict get $run code] != 0 || [llength [dict get $run missing]]} {
        ::lacet::fail [dict get $run script] sta "the chain report did not finish: [problems $run]"
    }
    set paths [stage_delays [dict get $run output] [file join $directory chain_paths.sta.txt]]

    # Simulate both input edges. OpenSTA writes the two groups of a non-unate
    # input as two IOPATHs without an edge and Icarus keeps the later one, so
    # such a stage holds only while that is the group its tie selects. The
    # stage comparison shows it when it is not.
    set sources [list $verilog {*}[lmap name [dict keys $cells] {require [file join $verilogFolder $name.v]}]]
    lappend sources [::lacet::write_atomic [file join $directory tb.v] [chain_bench $stages $sdf $timing]]
    set output [icarus $directory tb $sources]
    set windows [windows $output [file join $directory tb.log]]

    set rows {}
    set count [llength $stages]
    foreach number {0 1} edge {rise fall} {
        if {![dict exists $windows $number end]} {
            ::lacet::fail [file join $directory tb.log] "chain $edge" "no window for the input $edge"
        }
        set times [dict create]
        foreach change [dict get $windows $number changes] {
            lassign $change - net level time
            if {[dict exists $times $net]} {
                ::lacet::fail [file join $directory tb.log] "chain $edge" "$net changes twice"
            }
            dict set times $net $time
        }
        set reported [dict get $paths $edge]
        if {[llength $reported] != $count} {
            ::lacet::fail [file join $directory chain_paths.sta.txt] "path from $edge" \
                "has [llength $reported] stages, not $count"
        }
        for {set k 0} {$k < $count} {incr k} {
            set from [::lacet::path::net $k $count]
            set to [::lacet::path::net [expr {$k + 1}] $count]
            foreach net [list $from $to] {
                if {![dict exists $times $net]} {
                    ::lacet::fail [file join $directory tb.log] "chain $edge" "$net does not change"
                }
            }
            lassign [lindex $reported $k] pin word delay
            set stage [lindex $stages $k]
            if {$pin ne "u$k/[dict get $stage output]"} {
                ::lacet::fail [file join $directory chain_paths.sta.txt] "path from $edge" "stage $k is $pin"
            }
            set measured [expr {[dict get $times $to] - [dict get $times $from]}]
            lappend rows [dict create cell [dict get $stage cell] instance chain output $pin \
                related_pin [dict get $stage input] timing_type combinational timing_sense [dict get $stage sense] \
                table cell_$word input $edge side [::lacet::char::side_text [dict get $stage side]] \
                liberty [format %.${digits}f $delay] \
                icarus [format %.${digits}f [expr {$measured / 10.0 ** $digits}]] \
                steps [expr {$measured - [steps $delay $digits]}]]
        }
    }
    return $rows
}

# Run every check on the views of a library
proc ::lacet::proof::run {library} {
    ::lacet::verilog::check_name $library
    set path [require [::lacet::build_dir lib $library tt.lib]]
    set verilogFolder [::lacet::build_dir verilog $library]
    set sdfFolder [::lacet::build_dir sdf $library]
    set work [::lacet::build_dir proof $library]
    foreach tool {sta iverilog vvp} {
        tool $tool
    }
    file delete -force $work
    file mkdir $work
    set timing [::lacet::verilog::timing $path]
    set cells [::lacet::verilog::cells $path]
    foreach name [concat [dict keys $cells] chain] {
        require [file join $verilogFolder $name.v]
        require [file join $sdfFolder $name.sdf]
    }

    # Read each cell's SDF and the chain's into OpenSTA
    set runs {}
    dict for {name cell} $cells {
        set directory [file join $work $name]
        set top [::lacet::write_atomic [file join $directory top.v] [wrapper $cell]]
        set run [read_check $path $top top [file join $sdfFolder $name.sdf] $directory read]
        lappend runs $run
        puts stderr "$name: OpenSTA read [expr {[dict get $run pass] ? "clean" : "with [problems $run]"}]"
    }
    set run [read_check $path [file join $verilogFolder chain.v] chain [file join $sdfFolder chain.sdf] \
        [file join $work chain] read]
    lappend runs $run
    puts stderr "chain: OpenSTA read [expr {[dict get $run pass] ? "clean" : "with [problems $run]"}]"

    # Simulate each cell and the chain
    set rows {}
    dict for {name cell} $cells {
        set cellRows [cell $path $cell [require [file join $verilogFolder $name.v]] \
            [require [file join $sdfFolder $name.sdf]] [file join $work $name] $timing]
        lappend rows {*}$cellRows
        puts stderr [format "%s: Icarus %d delays, worst %d steps of %s" $name [llength $cellRows] \
            [worst_steps $cellRows] [dict get $timing precision]]
    }
    set chainRows [chain $path $cells $verilogFolder [require [file join $sdfFolder chain.sdf]] \
        [file join $work chain] $timing]
    lappend rows {*}$chainRows
    puts stderr [format "chain: Icarus %d stage delays against OpenSTA, worst %d steps of %s" \
        [llength $chainRows] [worst_steps $chainRows] [dict get $timing precision]]
    ::lacet::bench::write_rows [file join $work icarus.tsv] $rows

    # Count distinct table values proved through both the specify block and the SDF
    set proved [dict create]
    foreach row $rows {
        if {[dict get $row instance] eq "chain"} continue
        dict set proved [list [dict get $row cell] [dict get $row output] [dict get $row related_pin] \
            [dict get $row timing_type] [dict get $row timing_sense] [dict get $row table]] [dict get $row instance] 1
    }
    set arcs 0
    dict for {key instances} $proved {
        if {[dict size $instances] == 2} {
            incr arcs
        }
    }
    return [dict create runs $runs rows $rows arcs $arcs chain [llength $chainRows] precision [dict get $timing precision]]
}

proc ::lacet::proof::worst_steps {rows} {
    set worst 0
    foreach row $rows {
        set worst [expr {max($worst, abs([dict get $row steps]))}]
    }
    return $worst
}

# Print the figures that the signoff spec rows judge
proc ::lacet::proof::print {library} {
    set result [run $library]
    set unclassified 0
    set incomplete 0
    foreach run [dict get $result runs] {
        incr unclassified [llength [dict get $run unclassified]]
        if {[dict get $run code] != 0 || [llength [dict get $run missing]]} {
            incr incomplete
        }
    }
    puts "views_opensta_runs = [llength [dict get $result runs]]"
    puts "views_opensta_unclassified_lines = $unclassified"
    puts "views_opensta_incomplete_runs = $incomplete"
    puts "views_icarus_arcs_compared = [dict get $result arcs]"
    puts "views_icarus_chain_stages_compared = [dict get $result chain]"
    puts "views_icarus_worst_steps = [worst_steps [dict get $result rows]]"
}
