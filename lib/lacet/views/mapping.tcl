# Yosys mapping check

package require json

namespace eval ::lacet::mapping {
    # ABC stops without a word (status B or 6) on a library that lacks
    # inv_1, nand2_1 or buf_8, and the three-state output has only ebufn_2
    # to go to, so these are checked by name before Yosys runs
    variable needed {
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__ebufn_2
    }
    variable three_state sky130_fd_sc_hd__ebufn_2

    # Every run of the design gives these: read_verilog warns on any 'z'
    # assignment, and ABC on a network without flip-flops
    variable accepted_warnings {
        {^\S+:[0-9]+: Warning: Yosys has only limited support for tri-state logic at the moment\.$}
        {^ABC: Warning: The network is combinational }
        {^Warnings: [0-9]+ unique messages?, [0-9]+ total$}
    }

    # Cell types that synth leaves in a design without state
    variable gates {
        $_BUF_ $_NOT_ $_AND_ $_NAND_ $_OR_ $_NOR_ $_XOR_ $_XNOR_ $_ANDNOT_ $_ORNOT_
        $_MUX_ $_NMUX_ $_AOI3_ $_OAI3_ $_AOI4_ $_OAI4_ $_TBUF_
    }

    # The proof runs every input vector, so the inputs are bounded
    variable most_inputs 16

    # The design's top module, not small, which is a Verilog keyword
    variable top small_logic
}

proc ::lacet::mapping::design {} {
    return [file join [::lacet::root] tests cases small.v]
}

# Run a tool and keep its output in a log. A missing tool, an exit code or a
# signal fails.
proc ::lacet::mapping::tool {source log name args} {
    set status [catch {exec $name {*}$args 2>@1} output options]
    ::lacet::write_atomic $log $output
    if {!$status} {
        return $output
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        POSIX {
            ::lacet::fail $source $name "$name cannot be run: [::lacet::system_reason $options $output]"
        }
        CHILDKILLED {
            ::lacet::fail $source $name "$name was stopped by [lindex $code 2], see $log"
        }
        CHILDSTATUS {
            set errors [regexp -all -inline -line {^ERROR:.*$|^.*[Ee]rror:.*$} $output]
            set shown [expr {[llength $errors] ? [lindex $errors 0] : [lindex [split [string trim $output] \n] end]}]

            # Give the first warning too, because check -assert puts its findings there
            set warnings [regexp -all -inline -line {^Warning:.*$} $output]
            if {[llength $warnings]} {
                append shown " after [string trimright [lindex $warnings 0] :]"
            }
            ::lacet::fail $source $name "$name exited with code [lindex $code 2]: $shown (see $log)"
        }
    }
    ::lacet::fail $source $name "$name failed: $output"
}

# Run a Yosys script and check its log to the end
proc ::lacet::mapping::yosys {directory name lines} {
    variable accepted_warnings
    set script [file join $directory $name.ys]
    ::lacet::write_atomic $script "[join $lines \n]\n"
    set log [tool $script [file join $directory $name.log] yosys -s $script]
    if {![regexp -line {^End of script\.} $log]} {
        ::lacet::fail $script yosys "the log stops before the end of the script"
    }
    foreach line [split $log \n] {
        if {![regexp -nocase {warning} $line]} continue
        set accepted 0
        foreach pattern $accepted_warnings {
            if {[regexp $pattern $line]} {
                set accepted 1
                break
            }
        }
        if {!$accepted} {
            ::lacet::fail $script yosys "unexpected warning: [string trim $line]"
        }
    }
    return $log
}

proc ::lacet::mapping::read_json {path} {
    set text [::lacet::read_text $path]
    if {[catch {::json::json2dict $text} data]} {
        ::lacet::fail $path json "cannot be read: $data"
    }
    return $data
}

# Cell counts by type of one module from a 'stat -json' file
proc ::lacet::mapping::cell_counts {path module} {
    set data [read_json $path]
    if {![dict exists $data modules "\\$module" num_cells_by_type]} {
        ::lacet::fail $path $module "no cell counts for the module"
    }
    set counts [dict get $data modules "\\$module" num_cells_by_type]
    dict for {type count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            ::lacet::fail $path $type "not a cell count: '$count'"
        }
    }
    return $counts
}

# Cell names of a library, each cell group parsed, so a cut or garbled group fails
proc ::lacet::mapping::library_cells {liberty} {
    set cells [dict keys [::lacet::libread::cells $liberty]]
    if {![llength $cells]} {
        ::lacet::fail $liberty cells "the library holds no cell group"
    }
    foreach cell $cells {
        ::lacet::libread::cell_group $liberty $cell
    }
    return $cells
}

proc ::lacet::mapping::missing {liberty} {
    variable needed
    set cells [library_cells $liberty]
    set missing {}
    foreach cell $needed {
        if {$cell ni $cells} {
            lappend missing $cell
        }
    }
    return $missing
}

# Techmap file that puts Yosys's three-state buffer onto the library's cell
proc ::lacet::mapping::three_state_map {liberty} {
    variable three_state
    foreach statement [::lacet::libread::cell_group $liberty $three_state] {
        lassign $statement kind name arguments body
        if {$kind ne "group" || $name ne "pin"} continue
        set values [::lacet::libread::attributes $body]
        if {[dict exists $values three_state]} {
            set output [lindex $arguments 0]
            set function [dict get $values function]
            set condition [dict get $values three_state]
        }
    }
    if {![info exists output]} {
        ::lacet::fail $liberty $three_state "no pin with a three_state attribute"
    }
    if {![regexp {^\(?\s*([A-Za-z_]\w*)\s*\)?$} $function -> data]} {
        ::lacet::fail $liberty "$three_state $output" "function is not a single pin: '$function'"
    }
    if {![regexp {^\(?\s*(!?)\s*([A-Za-z_]\w*)\s*\)?$} $condition -> negated control]} {
        ::lacet::fail $liberty "$three_state $output" "three_state is not a single pin: '$condition'"
    }

    # Drive the control pin low to enable unless the Liberty says it is high
    set lines [list "// Three-state buffer onto $three_state" \
        "module \\\$_TBUF_ (A, E, Y);" "    input A;" "    input E;" "    output Y;"]
    if {$negated eq "!"} {
        set level E
    } else {
        set level off
        lappend lines "    wire off;" "    \\\$_NOT_ invert (.A(E), .Y(off));"
    }
    lappend lines "    $three_state _TECHMAP_REPLACE_ (.$data\(A), .$control\($level), .$output\(Y));" endmodule
    return "[join $lines \n]\n"
}

# Map the design onto the library and write the mapped netlist
proc ::lacet::mapping::map {liberty directory {design {}}} {
    variable gates
    variable top
    if {$design eq ""} {
        set design [design]
    }
    if {![file readable $design]} {
        ::lacet::fail $design file "cannot be read"
    }
    file mkdir $directory
    set techmap [file join $directory three_state.v]
    ::lacet::write_atomic $techmap [three_state_map $liberty]
    foreach name {rtl.json synth.json mapped.v} {
        file delete [file join $directory $name]
    }

    yosys $directory map [list \
        "read_liberty -lib \"[file normalize $liberty]\"" \
        "read_verilog \"[file normalize $design]\"" \
        "hierarchy -check -top $top" \
        proc \
        "write_json \"[file join $directory rtl.json]\"" \
        tribuf \
        "synth -top $top" \
        "tee -q -o \"[file join $directory synth.json]\" stat -json" \
        "techmap -map \"$techmap\"" \
        "abc -liberty \"[file normalize $liberty]\"" \
        opt_clean \
        "check -assert" \
        "rename $top ${top}_mapped" \
        "write_verilog -noattr -noexpr \"[file join $directory mapped.v]\""]

    # Check that synth left no state, which the proof over every vector needs
    dict for {type count} [cell_counts [file join $directory synth.json] $top] {
        if {$type ni $gates} {
            ::lacet::fail $design $type "synth left a cell that is not a logic gate, so the design is not combinational"
        }
    }
    return [dict create top $top design $design netlist [file join $directory mapped.v] \
        ports [ports [file join $directory rtl.json] $top]]
}

# Ports of the design in order, each with its direction and width
proc ::lacet::mapping::ports {path top} {
    set data [read_json $path]
    if {![dict exists $data modules $top ports]} {
        ::lacet::fail $path $top "no ports for the module"
    }
    set ports {}
    dict for {name port} [dict get $data modules $top ports] {
        set direction [dict get $port direction]
        if {$direction ni {input output}} {
            ::lacet::fail $path $name "port direction $direction cannot be proved"
        }
        lappend ports [list $name $direction [llength [dict get $port bits]]]
    }
    return $ports
}

# Count the cells of a mapped netlist by type
proc ::lacet::mapping::census {liberty netlist top directory} {
    set counts [file join $directory census.json]
    file delete $counts
    yosys $directory census [list \
        "read_liberty -lib \"[file normalize $liberty]\"" \
        "read_verilog \"[file normalize $netlist]\"" \
        "hierarchy -top ${top}_mapped" \
        "tee -q -o \"$counts\" stat -json"]
    return [cell_counts $counts ${top}_mapped]
}

# Testbench that runs every input vector through both and compares with !==,
# so a Z must meet a Z
proc ::lacet::mapping::testbench {top ports} {
    set width 0
    set inputs {}
    set outputs {}
    foreach port $ports {
        lassign $port name direction bits
        if {$direction eq "input"} {
            set range [expr {$bits > 1 ? "[expr {$width + $bits - 1}]:$width" : $width}]
            lappend inputs ".$name\(stimulus\[$range\])"
            incr width $bits
        } else {
            lappend outputs [list $name $bits]
        }
    }
    set lines [list "// Every input vector of $top against its mapped netlist" \
        "`timescale 1ns / 1ps" "module testbench;" "    reg \[[expr {$width - 1}]:0\] stimulus;" \
        "    integer vector;" "    integer mismatches;"]
    foreach output $outputs {
        lassign $output name bits
        set range [expr {$bits > 1 ? "\[[expr {$bits - 1}]:0\] " : ""}]
        lappend lines "    wire $range${name}_rtl;" "    wire $range${name}_mapped;"
    }
    foreach {module suffix} [list $top rtl ${top}_mapped mapped] {
        set connections $inputs
        foreach output $outputs {
            set name [lindex $output 0]
            lappend connections ".$name\(${name}_$suffix)"
        }
        lappend lines "    $module $suffix ([join $connections {, }]);"
    }
    lappend lines "" "    initial begin" "        mismatches = 0;" \
        "        for (vector = 0; vector < [expr {1 << $width}]; vector = vector + 1) begin" \
        "            stimulus = vector;" "            #1;"
    # Count an X on the design's side too, which !== would pass when both sides have it
    foreach output $outputs {
        lassign $output name bits
        if {$bits > 1} {
            set unknown [join [lmap bit [::lacet::iota $bits] {string cat "${name}_rtl\[$bit\] === 1'bx"}] " || "]
        } else {
            set unknown "${name}_rtl === 1'bx"
        }
        lappend lines "            if (${name}_rtl !== ${name}_mapped || $unknown) begin" \
            "                mismatches = mismatches + 1;" \
            "                \$display(\"mismatch $name at %b: rtl %b mapped %b\", stimulus, ${name}_rtl, ${name}_mapped);" \
            "            end"
    }
    lappend lines "        end" "        \$display(\"vectors %0d mismatches %0d\", vector, mismatches);" \
        "        \$finish(0);" "    end" endmodule
    return "[join $lines \n]\n"
}

# Prove the mapped netlist equal to the design on every input vector, Z included
proc ::lacet::mapping::prove {liberty mapped directory} {
    variable most_inputs
    set top [dict get $mapped top]
    set ports [dict get $mapped ports]
    set width 0
    foreach port $ports {
        if {[lindex $port 1] eq "input"} {
            incr width [lindex $port 2]
        }
    }
    if {$width < 1 || $width > $most_inputs} {
        ::lacet::fail [dict get $mapped design] inputs "$width input bits, the proof runs 1 to $most_inputs"
    }

    # Flatten the cells into the logic that the Liberty functions give
    set flat [file join $directory flat.v]
    file delete $flat
    yosys $directory flatten [list \
        "read_liberty \"[file normalize $liberty]\"" \
        "read_verilog \"[file normalize [dict get $mapped netlist]]\"" \
        "hierarchy -check -top ${top}_mapped" \
        flatten \
        "check -assert" \
        "write_verilog -noattr \"$flat\""]

    # Compile and run the testbench
    set bench [file join $directory testbench.v]
    set simulation [file join $directory testbench.vvp]
    ::lacet::write_atomic $bench [testbench $top $ports]
    file delete $simulation
    set output [tool $bench [file join $directory iverilog.log] iverilog -g2005 -o $simulation \
        $bench [dict get $mapped design] $flat]
    if {[string trim $output] ne ""} {
        ::lacet::fail $bench iverilog "unexpected output: [lindex [split [string trim $output] \n] 0]"
    }
    set output [tool $simulation [file join $directory testbench.log] vvp -n $simulation]
    return [read_simulation $simulation $output [expr {1 << $width}]]
}

# Read the mismatches and the closing count of a testbench run
proc ::lacet::mapping::read_simulation {source output vectors} {
    set mismatches {}
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^mismatch \S+ at [01]+: rtl [01xz]+ mapped [01xz]+$} $line]} {
            lappend mismatches $line
        } elseif {[regexp {^vectors ([0-9]+) mismatches ([0-9]+)$} $line -> total counted]} {
            if {[info exists closing]} {
                ::lacet::fail $source vvp "a second closing count: $line"
            }
            set closing [list $total $counted]
        } else {
            ::lacet::fail $source vvp "unparsed line: $line"
        }
    }
    if {![info exists closing]} {
        ::lacet::fail $source vvp "no closing count, the testbench did not finish"
    }
    lassign $closing total counted
    if {$total != $vectors || $counted != [llength $mismatches]} {
        ::lacet::fail $source vvp "ran $total vectors with $counted mismatches and [llength $mismatches] mismatch lines,\
            $vectors vectors expected"
    }
    return [dict create vectors $total mismatches $mismatches]
}

# Check the cells of a mapped netlist and prove it equal to its design
proc ::lacet::mapping::judge {liberty mapped directory} {
    set counts [census $liberty [dict get $mapped netlist] [dict get $mapped top] $directory]
    set cells [library_cells $liberty]
    set foreign [dict filter $counts script {type count} {expr {$type ni $cells}}]
    set result [dict create cells $counts foreign $foreign]
    if {[dict size $foreign]} {
        return $result
    }
    return [dict merge $result [prove $liberty $mapped $directory]]
}

# Map the design onto a library, check its cells and prove it equal
proc ::lacet::mapping::check {liberty directory {design {}}} {
    set result [dict create missing [missing $liberty]]

    # Read every cell function, which read_liberty -lib leaves to ABC
    file mkdir $directory
    yosys $directory read [list "read_liberty \"[file normalize $liberty]\""]
    if {[llength [dict get $result missing]]} {
        return $result
    }
    set mapped [map $liberty $directory $design]
    return [dict merge $result [judge $liberty $mapped $directory]]
}

# Print the figures of one library's mapping for its spec rows
proc ::lacet::mapping::figures {library} {
    set liberty [::lacet::build_dir lib $library tt.lib]
    try {
        set result [check $liberty [::lacet::build_dir mapping $library]]
    } on error {message options} {
        return -options $options "yosys mapping onto $library: $message"
    }
    print $library $result
}

proc ::lacet::mapping::print {library result} {
    set missing [dict get $result missing]
    if {[llength $missing]} {
        puts "yosys mapping onto $library not run: the library lacks [join $missing {, }]"
        puts "views_yosys_missing_cells = [llength $missing]"
        puts "views_yosys_equivalent = 0"
        return
    }
    set foreign 0
    dict for {type count} [dict get $result foreign] {
        puts "yosys mapping onto $library: $count $type, which the library does not hold"
        incr foreign $count
    }
    if {$foreign} {
        puts "yosys mapping onto $library: equivalence not run, the netlist holds cells from outside the library"
        set equivalent 0
    } else {
        set mismatches [dict get $result mismatches]
        if {[llength $mismatches]} {
            puts "yosys mapping onto $library: [llength $mismatches] mismatches over [dict get $result vectors] vectors,\
                the first [lindex $mismatches 0]"
        }
        set equivalent [expr {[llength $mismatches] == 0}]
    }
    puts "views_yosys_missing_cells = 0"
    puts "views_yosys_foreign_cells = $foreign"
    puts "views_yosys_cells_mapped = [::tcl::mathop::+ 0 {*}[dict values [dict get $result cells]]]"
    puts "views_yosys_equivalent = $equivalent"
}
