# Generated reports and the pending-list check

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

# Median error against the shipped tables, from the reference item of a
# signoff report that was run on this very library
proc ::lacet::report::kit_median {path library} {
    package require json
    if {![file exists $path]} {
        ::lacet::fail $path file "missing; run make signoff-kit before the kit report"
    }
    if {[catch {::json::json2dict [::lacet::read_text $path]} report]} {
        ::lacet::fail $path json "unreadable: $report"
    }
    set input build/lib/kit/tt.lib
    if {![dict exists $report inputs $input]} {
        ::lacet::fail $path inputs "names no $input"
    }
    if {[dict get $report inputs $input] ne [::lacet::sha256_file $library]} {
        ::lacet::fail $path inputs "was run on another $input; run make signoff-kit again"
    }
    set figure kit_median_error_tt_plain_pct
    if {![dict exists $report checks reference figures $figure value]
            || ![dict exists $report checks reference items]} {
        ::lacet::fail $path reference "no $figure figure"
    }
    set items [dict get $report checks reference items]
    if {[llength $items] != 1 || ![dict exists [lindex $items 0] text]} {
        ::lacet::fail $path reference "expected one item with its text"
    }
    return [dict create median [::lacet::number $path $figure [dict get $report checks reference figures $figure value]] \
        text [dict get [lindex $items 0] text] status [dict get [lindex $items 0] status]]
}

proc ::lacet::report::kit {} {
    set median [kit_median [file join [::lacet::root] build signoff lacet_kit report.json] [::lacet::build_dir lib kit tt.lib]]
    set figures [::lacet::build_dir figures kit]
    set unseen [::lacet::bench::read_rows [file join $figures unseen.tsv]]
    set worst [::lacet::bench::worst_by_class [lsearch -all -inline -regexp $unseen {written 1}]]
    set classRows {}
    dict for {class row} $worst {
        lappend classRows [list $class [format %.3f [dict get $row ratio]] \
            "[dict get $row cell] [dict get $row related_pin]" [format %.2f [expr {1000 * [dict get $row error_ns]}]]]
    }
    set arcRows {}
    foreach row $unseen {
        lappend arcRows [list [dict get $row cell] [dict get $row related_pin] [dict get $row class] \
            [dict get $row grid] [dict get $row count] [format %.3f [dict get $row ratio]] \
            [expr {[dict get $row written] ? "written" : "left out"}]]
    }
    set pathRows {}
    foreach row [::lacet::bench::read_rows [file join $figures path.tsv]] {
        lappend pathRows [list [dict get $row ties] [dict get $row output] [dict get $row slew] [dict get $row load] \
            [format %.4f [dict get $row sta_ns]] [format %.4f [dict get $row spice_ns]] \
            [format %+.2f [dict get $row error_pct]]]
    }
    set chains [lmap file [lsort -dictionary [glob -nocomplain [file join $figures path chain.v] \
            [file join $figures path ties* chain.v]]] {
        ::lacet::path::describe [::lacet::read_text $file]
    }]
    if {![llength $chains]} {
        ::lacet::fail [file join $figures path] chain.v "no chain design was written"
    }
    set conventionRows {}
    foreach row [::lacet::bench::read_rows [file join $figures convention.tsv]] {
        lappend conventionRows [list [dict get $row output] [dict get $row slew] [dict get $row load] \
            [format %.4f [dict get $row sta_ns]] [format %.4f [dict get $row spice_ns]] \
            [format %+.2f [dict get $row error_pct]]]
    }
    set disableRows {}
    foreach row [::lacet::bench::read_rows [file join $figures disable.tsv]] {
        lappend disableRows [list "[dict get $row cell] [dict get $row related_pin]" [dict get $row output] \
            [dict get $row slew] [format %.4f [dict get $row table_ns]] [format %.4f [dict get $row second_ns]] \
            [format %+.2f [dict get $row error_pct]]]
    }
    return [join [list \
        "<!-- Generated by lacet report kit; do not edit. -->" \
        "# Kit-model views: unseen points and timed paths" "" \
        "Run: [run_line]." "" \
        "The kit-model library holds [join $::lacet::bench::kit_cells {, }] at tt, 1.8 V, 25 C.\
An unseen point is the centre of a grid cell of the final, refined grid. It is simulated directly and\
never enters the table. Its ratio is the error of OpenSTA's bilinear interpolation over the bound of\
5 % or 2 ps, whichever is larger (10 % or 4 ps for the disable class, see Disable arcs), so a ratio\
above 1 misses." "" \
        "## Median against the shipped tables" "" \
        "signoff's reference item, run on this library, compares every table entry with the shipped\
sky130_fd_sc_hd__tt_025C_1v80 tables: [format %.2f [dict get $median median]] % median error, limit 25 %\
([dict get $median status]). Its own words: [dict get $median text]." "" \
        "## Worst unseen point per arc class" "" \
        [table {class ratio arc "error (ps)"} $classRows] "" \
        "## Every table" "" \
        [table {cell pin class grid centres "worst ratio" library} $arcRows] "" \
        "## Timed path" "" \
        "The chain runs one input through every cell of the library, written from its cell list, in order\
with the pin on the path and the side inputs tied. Where a stage's arc is sensitised by several side\
states, the chain is timed once for each, because a table holds the slowest of them: [join $chains {; and }].\
OpenSTA times each with the written Liberty, and ngspice runs the same chain of kit transistor netlists\
with the same input ramp and load, for both input edges. The path figure is the worst row." "" \
        [table {ties output "input slew (ns)" "load (pF)" "OpenSTA (ns)" "ngspice (ns)" "error (%)"} $pathRows] "" \
        "## Load convention of a three-state output" "" \
        "The Z pin of ebufn_2 carries the capacitance measured with its driver off, and OpenSTA adds it to\
the net. The tables are therefore characterised with an external capacitor of the load index less that\
capacitance. ebufn_2 driving inv_1 at the lightest load, timed by OpenSTA and by ngspice, checks it\
(limit 10 %)." "" \
        [table {output "input slew (ns)" "load (pF)" "OpenSTA (ns)" "ngspice (ns)" "error (%)"} $conventionRows] "" \
        "## Disable arcs" "" \
        "A disable delay runs from the input crossing to the point where the driver current into the output,\
held at mid-rail by a source, has fallen to 10 % of its value before the edge. The unseen points of the\
disable class are judged against twice the bound, 10 % or 4 ps, because the 1 to Z delay of ebufn_2 steps\
by 4.5 ps between input slews of 32.0 and 33.5 ps. Each table is proven at\
one grid point by a second simulation with the output held at 0.3 VDD (limit 25 %, well below the 100 %\
of a factor of 2)." "" \
        [table {arc output "input slew (ns)" "table (ns)" "held at 0.3 VDD (ns)" "difference (%)"} $disableRows] \
        ""] \n]
}

# Time a load-only deck, the arc decks of each cell, and the runner against raw ngspice
proc ::lacet::report::budget {} {
    set directory [::lacet::build_dir budget]
    file delete -force $directory
    file mkdir $directory
    set init [file join $directory .spiceinit]
    ::lacet::write_atomic $init "set num_threads=1\nset ngbehavior=hsa\n"
    set deck [::lacet::runner::deck load.sp "kit library load" \
        [dict create MODELS [::lacet::kit::model_lines]] [::lacet::kit::model_files]]
    ::lacet::write_atomic [file join $directory load.sp] $deck
    set loads {}
    for {set k 0} {$k < 3} {incr k} {
        lappend loads [raw $directory load.sp]
    }
    set load [lindex [lsort -real $loads] 1]

    # Per-point cost from the cached arc decks of each cell
    set cellRows {}
    set sample [dict create]
    set list [::lacet::build_dir figures kit decks.tsv]
    foreach line [split [string trim [::lacet::read_text $list]] \n] {
        lassign [split $line \t] hash name
        if {![regexp {^(sky130_fd_sc_hd__\S+) \S+ (rise|fall) to} $name -> cell]} continue
        set entry [::lacet::runner::cache_dir $hash]
        set deckPath [file join $entry deck.sp]
        set text [::lacet::read_text $deckPath]
        if {![regexp {let points = ([0-9]+)} $text -> count]} {
            ::lacet::fail $deckPath points "no point count in the arc deck"
        }
        set seconds [::lacet::runner::seconds $hash]
        dict lappend sample $cell [list $count $seconds $deckPath]
    }
    if {[dict size $sample] == 0} {
        ::lacet::fail [::lacet::build_dir cache] "arc decks" "none cached; run make first"
    }
    set overheadRows {}
    dict for {cell runs} $sample {
        set points 0
        set seconds 0.0
        foreach run $runs {
            lassign $run count time
            incr points $count
            set seconds [expr {$seconds + $time}]
        }
        set perPoint [expr {($seconds - [llength $runs] * $load) / $points}]
        lappend cellRows [list $cell [llength $runs] $points [format %.1f $seconds] [format %.3f $perPoint]]

        # Compare one deck through the runner with the same deck run directly
        set smallest [lindex [lsort -integer -index 0 $runs] 0]
        set text [::lacet::runner::local [::lacet::read_text [lindex $smallest 2]]]
        ::lacet::write_atomic [file join $directory raw.sp] $text
        set rawSeconds [raw $directory raw.sp]
        set saved [expr {[info exists ::env(LACET_BUILD)] ? $::env(LACET_BUILD) : ""}]
        set ::env(LACET_BUILD) [file join $directory runner]
        set started [clock milliseconds]
        try {
            ::lacet::runner::run [list [dict create name "budget $cell" text $text]]
        } finally {
            if {$saved eq ""} { unset ::env(LACET_BUILD) } else { set ::env(LACET_BUILD) $saved }
        }
        set runnerSeconds [expr {([clock milliseconds] - $started) / 1000.0}]
        lappend overheadRows [list $cell [lindex $smallest 0] [format %.2f $rawSeconds] \
            [format %.2f $runnerSeconds] [format %+.2f [expr {$runnerSeconds - $rawSeconds}]]]
    }
    set total [string trim [::lacet::read_text [::lacet::build_dir figures kit seconds]]]
    lassign [device_costs] sweepRows fitRows

    # ACM device on OSDI against the kit's BSIM4 in one inverter
    set costRows {}
    foreach model {kit acm} label {"kit BSIM4 (sky130_fd_pr subcircuits)" "ACM on OSDI (veriloga/acm.va)"} {
        set figures [cost $directory $model]
        lappend costRows [list $label [format %.2f [expr {1e3 * [dict get $figures op]}]] \
            [format %.1f [expr {1e6 * [dict get $figures tran]}]] [dict get $figures steps]]
    }
    set ciRows {}
    set ciPath [file join [::lacet::root] doc reports ci-time.tsv]
    foreach row [::lacet::bench::read_rows $ciPath] {
        lappend ciRows [list [dict get $row commit] [dict get $row cores] [dict get $row exit] \
            [format %.1f [expr {[dict get $row seconds] / 60.0}]] [dict get $row {last line}]]
    }
    set lastCi [expr {[lindex $ciRows end 3] + 0.0}]

    set ngspiceTotal 0.0
    set deckCount 0
    foreach line [split [string trim [::lacet::read_text $list]] \n] {
        set ngspiceTotal [expr {$ngspiceTotal + [::lacet::runner::seconds [lindex [split $line \t] 0]]}]
        incr deckCount
    }
    return [join [list \
        "<!-- Generated by lacet report budget; do not edit. -->" \
        "# Budget: measured unit costs" "" \
        "Run: [run_line]. This is a benchmark, not a timed test: the figures change with the machine\
and its load, and nothing gates on them." "" \
        "## CI on two cores" "" \
        "tools/ci-time.sh runs .ci/run on a clean clone of a commit with an empty HOME and an empty build\
cache, pinned to two cores with taskset, and appends the run to doc/reports/ci-time.tsv. Other work may run\
on the other cores meanwhile. The limit is 60 minutes. The ACM library of build step 6 is not built yet.\
With the plan's estimate of 16 minutes for its characterisation on two cores, the last run here would\
come to about [format %.0f [expr {$lastCi + 16}]] minutes; that sum is an estimate, not a measurement." "" \
        [table {commit cores "exit status" minutes "last line"} $ciRows] "" \
        "## Deck load" "" \
        "A deck that reads the lines of the tt section of the combined kit library and runs one operating point takes\
[format %.2f $load] s (median of three direct ngspice runs)." "" \
        "## Transient points" "" \
        "The time per point is the arc decks' ngspice time less one library load per deck, over the points\
that the decks ran, as listed by the last build." "" \
        [table {cell decks points "ngspice time (s)" "time per point (s)"} $cellRows] "" \
        "## Runner overhead" "" \
        "One arc deck per cell was run directly with ngspice and then through the runner with an empty cache." "" \
        [table {cell points "raw ngspice (s)" "runner (s)" "overhead (s)"} $overheadRows] "" \
        "## Totals" "" \
        "The kit-model build of the [llength $::lacet::bench::kit_cells] cells (characterisation, refinement,\
pin capacitance and the timed path) ran $deckCount decks that took [format %.0f $ngspiceTotal] s of ngspice time in all, each on one\
core, as timed when they ran. The last build took $total s of wall time on the cores named above;\
decks that it found in the cache were not run again." "" \
        "## ACM device against BSIM4" "" \
        "One inverter (nfet_01v8 and pfet_01v8_hvt at L = 0.15 um, W = 1 um, 10 fF load) was run with the\
kit's devices and with the ACM devices of the fitted sets of nfet_01v8_l0p15_w1_t27 and\
pfet_01v8_hvt_l0p15_w1_t27 on OSDI. Each figure is the difference of a short and a long direct ngspice\
run over the difference in their points (2000 operating points at stepped inputs, and the transient\
points of 20 ns more of a 1 GHz input with a 1 ps step), so the library load cancels. The ACM devices\
carry their terminal charges, overlap and junction capacitances from the capacitance fit." "" \
        [table {devices "operating point (ms)" "transient point (us)" "transient points compared"} $costRows] "" \
        "## Device sweeps and fits" "" \
        "Each sweep deck loads the kit library once and runs 1810 operating points. The ngspice time is the\
one recorded in the cache when the deck ran. The fit and the V_S-split fit of a device each ran in a\
process of its own, and their times are those written in its parameter and split files. CI runs the fits\
only, and make reports runs the V_S-split fits." "" \
        [table {device "sweep ngspice (s)" "fit (s)" "V_S-split fit (s)" "capacitance ngspice (s)" "capacitance fit (s)" "joint iterations" "minimax passes"} $fitRows] "" \
        $sweepRows ""] \n]
}

# Wall times of the fits and the V_S-split fits, and the cores they ran on, as make timing wrote them
proc ::lacet::report::fit_timing {path} {
    set result [dict create]
    set number 0
    foreach line [split [string trimright [::lacet::read_text $path] \n] \n] {
        incr number
        if {[llength $line] != 2 || [lindex $line 0] ni {fits splits cores list} || [dict exists $result [lindex $line 0]]} {
            ::lacet::fail $path "line $number" "unparsable line: $line"
        }
        set value [lindex $line 1]
        if {[lindex $line 0] ne "list"} {
            set value [::lacet::number $path "line $number" $value]
        }
        dict set result [lindex $line 0] $value
    }
    foreach key {fits splits cores list} {
        if {![dict exists $result $key]} {
            ::lacet::fail $path $key "missing, run make timing"
        }
    }
    return $result
}

proc ::lacet::report::device_costs {} {
    set rows {}
    set sweepTotal 0.0
    set fitTotal 0.0
    set ciTotal 0.0
    set capacitanceTotal 0.0
    foreach device [::lacet::devices::set] {
        set name [dict get $device name]
        set sweepSeconds [::lacet::runner::seconds [::lacet::sweep::deck_hash [::lacet::sweep::path $name]]]
        set capacitanceSeconds [::lacet::runner::seconds [::lacet::sweep::deck_hash [::lacet::capacitance::path $name]]]
        set capacitanceFit [dict get [::lacet::capacitance::read_fit [::lacet::capacitance::fit_path $name]] seconds]
        set fit [::lacet::fit::read [::lacet::fit::path $name]]
        set stages [dict create]
        foreach stage [dict get $fit stages] {
            dict set stages [dict get $stage name] $stage
        }
        foreach stage {joint minimax} {
            if {![dict exists $stages $stage]} {
                ::lacet::fail [::lacet::fit::path $name] stage "no $stage stage"
            }
        }
        set joint [dict get $stages joint]
        set minimax [dict get $stages minimax]
        set split [::lacet::fit::read_split [::lacet::fit::split_path $name]]
        set seconds [expr {[dict get $fit seconds] + [dict get $split seconds]}]
        lappend rows [list $name [format %.1f $sweepSeconds] [format %.1f [dict get $fit seconds]] \
            [format %.1f [dict get $split seconds]] [format %.1f $capacitanceSeconds] [format %.1f $capacitanceFit] \
            "[dict get $joint iterations] ([dict get $joint reason])" \
            "[dict get $minimax passes] ([dict get $minimax reason])"]
        set sweepTotal [expr {$sweepTotal + $sweepSeconds}]
        set fitTotal [expr {$fitTotal + $seconds}]
        set ciTotal [expr {$ciTotal + [dict get $fit seconds]}]
        set capacitanceTotal [expr {$capacitanceTotal + $capacitanceSeconds + $capacitanceFit}]
    }
    set timing [fit_timing [::lacet::build_dir timing timing.txt]]
    set summary "The [llength $rows] sweep decks took [format %.0f $sweepTotal] s of ngspice time, the fits\
[format %.0f $ciTotal] s and the V_S-split fits [format %.0f [expr {$fitTotal - $ciTotal}]] s, each on one core.\
On 2 cores the sweeps and fits that CI runs need about [format %.1f [expr {($sweepTotal + $ciTotal) / 2.0 / 60.0}]] min,\
and make reports adds about [format %.1f [expr {($fitTotal - $ciTotal) / 2.0 / 60.0}]] min. Measured by\
make timing in a build folder of its own on [format %.0f [dict get $timing cores]] cores (taskset [dict get $timing list]),\
one job a core, the fits took [format %.0f [dict get $timing fits]] s of wall time\
and the V_S-split fits [format %.0f [dict get $timing splits]] s. The kit capacitance decks and the\
capacitance fits, which CI runs too, took [format %.0f $capacitanceTotal] s on one core, about\
[format %.1f [expr {$capacitanceTotal / 2.0 / 60.0}]] min on 2 cores."
    return [list $summary $rows]
}

# Device fit report, one row a device
proc ::lacet::report::devices {figures} {
    set parameterRows {}
    set figureRows {}
    set offsweepRows {}
    set splitRows {}
    set stageRows {}
    set capacitanceRows {}
    set errorRows {}
    foreach entry $figures {
        set device [dict get $entry device]
        set name [dict get $device name]
        set values [::lacet::acm::unpack [dict get $entry fit values]]
        set gamma [dict get $values gamma]
        set phi [dict get $values phi]
        set phit [dict get $values phit]
        set slope [::lacet::acm::slope $gamma $phi $phit 0.0]
        lappend parameterRows [list $name [format %.4f [dict get $values vt0]] [format %.3f $gamma] \
            [format %.3f $phi] [format %.3f $slope] [format %.4g [dict get $values is]] \
            [format %.4f [dict get $values sigma]] [format %.4g [dict get $values zeta]] \
            [format %.4g [dict get $values lambda]] [format %.3f [dict get $values theta]] \
            [format %.3f [dict get $values ideality]] [format %.6f $phit]]
        set held [dict get $entry held_out]
        set limit [::lacet::figures::limit_pct $device]
        set misses [dict get $entry misses]
        lassign [dict get $held worst_at] vg vd vs kind
        set splitFile [::lacet::fit::read_split [::lacet::fit::split_path $name]]
        set split [dict get $splitFile split]
        set off [dict get $entry offsweep]
        lappend figureRows [list $name [format %.2f [dict get $held worst_pct]] [format %.2f [dict get $held median_pct]] \
            [format %g $limit] [format %.2f [dict get $off worst_pct]] [format %.2f [dict get $off median_pct]] \
            [format %.2f [dict get $split worst_pct]] [format "%s, %g, %g, %g" $kind $vg $vd $vs] \
            [format %.3f [dict get $held worst_decades]] [format %.3f [dict get $held median_decades]] \
            [dict get $entry set_aside] [expr {[llength $misses] ? "misses" : "passes"}]]
        lappend offsweepRows [offsweep_row $name $off $limit]
        lappend splitRows [list $name [format %.2f [dict get $split worst_pct]] [format %.2f [dict get $split median_pct]] \
            [format "%s, %g, %g, %g" [dict get $split kind] [dict get $split vg] [dict get $split vd] [dict get $split vs]] \
            [dict get $split points] "[dict get $split passes] ([dict get $split reason])"]
        set stages {}
        foreach stage [dict get $entry fit stages] {
            set text "[dict get $stage name] [dict get $stage iterations] ([dict get $stage reason])"
            if {[dict exists $stage passes]} {
                set text "[dict get $stage name] [dict get $stage passes] passes, [dict get $stage iterations] iterations ([dict get $stage reason])"
            }
            lappend stages $text
        }
        set capacitance [dict get $entry capacitance]
        lassign [dict get $capacitance capacitances] cox cov cj pb mj
        set limit [::lacet::capacitance::velocity $device [dict get $entry fit values] $cox]
        set bounds [dict get $capacitance bounds]
        set passes [lmap pass [dict get $capacitance passes] {
            format "%d: %.1f %% (%s)" [dict get $pass power] [dict get $pass worst_pct] [dict get $pass reason]
        }]
        lappend capacitanceRows [list $name [format %.3f [expr {$cox * 1e3}]] [format %.3f [expr {$cov * 1e15}]] \
            [format %.3f [expr {$cj * 1e15}]] [format %.3f $pb] [format %.3f $mj] [format %.3g $limit] \
            "[dict get $capacitance fit iterations] ([dict get $capacitance fit reason])" [join $passes ", "] \
            [expr {[llength $bounds] ? [join $bounds ", "] : "none"}]]
        set errors {}
        set missed 0
        dict for {kind worst} [dict get $capacitance worst] {
            lappend errors [format "%.1f (%g, %g, %g)" [dict get $worst pct] [dict get $worst vg] [dict get $worst vd] [dict get $worst vs]]
            if {[dict get $worst pct] > $::lacet::capacitance::target_pct} {
                set missed 1
            }
        }
        lappend errorRows [list $name {*}$errors [expr {$missed ? "misses" : "meets"}]]
        lappend stageRows [list $name [llength [::lacet::fit::free_parameters]] [join $stages ", "] \
            [expr {[dict get $entry fit agreement currents] + [dict get $splitFile agreement currents]}] \
            [format %.1f [dict get $entry fit seconds]] [format %.1f [dict get $splitFile seconds]]]
    }
    return [join [list \
        "<!-- Generated by lacet report devices; do not edit. -->" \
        "# Device fits" "" \
        "Run: [run_line]." "" \
        "Every DEVICE of the device set was swept by its own deck and fitted to the ACM model by\
Levenberg-Marquardt in stages, then jointly, and last in a minimax stage that lowers the worst training\
error above threshold. The held-out figures are taken on held-out points only (every third point of each\
curve), which the fit never used. A point is above threshold when its kit drain current is at least\
100 nA times W/L. The limit of the held-out worst error is 10 % at the flavour's minimum length and 5 %\
at 4 um. A DEVICE that misses stands on signoff/pending with its error, and the cells that use it stay\
out of the ACM library." "" \
        "## Parameters" "" \
        "n is the slope factor at pinch-off for V_S = 0, and m the subthreshold ideality of equation 1." "" \
        [table {DEVICE "V_T0 (V)" "gamma (V^0.5)" "phi (V)" n "I_S (A)" sigma zeta "lambda (1/V)" "theta" m "phi_t (V)"} $parameterRows] "" \
        "## Held-out figures" "" \
        "The worst point is given by its curve kind and its V_G, V_D and V_S in volts. The off-sweep worst and\
median and the V_S-split worst of the next sections stand beside it. Below threshold the error is that of log10 of the current. Points set aside are those below threshold whose drain and source\
currents differ by more than 1 %." "" \
        [table {DEVICE "worst above (%)" "median above (%)" "limit (%)" "off-sweep worst (%)" "off-sweep median (%)" "V_S split worst (%)" "worst at" "worst below (decades)" "median below (decades)" "points set aside" verdict} $figureRows] "" \
        "## Off-sweep points" "" \
        [offsweep_text] "" \
        [table {DEVICE "worst above (%)" "median above (%)" "worst at" "points above" "worst below (decades)" "median below (decades)" "points below" "points set aside" "target (%)" "against the target"} $offsweepRows] "" \
        "## V_S split" "" \
        "The same fit was run again without the transfer curves at V_S = 0.2 and 0.6 V (scaled by 5/1.8\
for the 5 V device) and judged on every point above threshold of those curves, held out or not. This\
shows how the model bends between the V_S steps, which the every-third-point hold-out cannot see. It is\
a report, not a gate, and its design target is the held-out limit." "" \
        [table {DEVICE "worst (%)" "median (%)" "worst at" "points judged" "minimax passes"} $splitRows] "" \
        "## Capacitances" "" \
        [capacitance_text] "" \
        [table {DEVICE "C'ox (fF/um^2)" "overlap per side (fF)" "junction at 0 V (fF)" "PB (V)" "MJ" "v_lim (m/s)" "least-squares iterations" "worst-point passes: power, worst (stop)" "on a bound"} $capacitanceRows] "" \
        "Worst relative error of each capacitance against the kit, in %, with its V_G, V_D and V_S in volts:" "" \
        [table [list DEVICE {*}[lmap kind [::lacet::capacitance::kinds] {::lacet::capacitance::label $kind}] "5 % target"] $errorRows] "" \
        "## Fit stages" "" \
        [stage_text] "" \
        [table {DEVICE "free parameters" "stages" "currents compared" "fit time (s)" "V_S-split fit time (s)"} $stageRows] ""] \n]
}

# One row of the off-sweep table
proc ::lacet::report::offsweep_row {name off target} {
    lassign [dict get $off worst_at] vg vd vs point
    return [list $name [format %.2f [dict get $off worst_pct]] [format %.2f [dict get $off median_pct]] \
        [format "%s, %g, %g, %g" $point $vg $vd $vs] [dict get $off above] \
        [format %.3f [dict get $off worst_decades]] [format %.3f [dict get $off median_decades]] \
        [dict get $off below] [dict get $off set_aside] [format %g $target] \
        [expr {[dict get $off worst_pct] > $target ? "misses" : "meets"}]]
}

# How the off-sweep points were drawn and judged, from the settings in use
proc ::lacet::report::offsweep_text {} {
    return "Each DEVICE was also run at $::lacet::offsweep::count biases off the swept curves, by a deck of\
its own. V_G, V_D and V_S were each drawn uniform from 0 to VDD with the bulk at 0 V (every node negated\
for a p-channel device, as in the sweeps), from Knuth's MMIX linear congruential generator with seed\
$::lacet::offsweep::seed, so every DEVICE of one supply gets the same biases on every machine. The fit\
never reads these points. They are judged like the held-out points, with the same threshold and the\
same 1 % drain-source filter below it. They fill the space between the curves, which holds the biases\
that a switching gate's transistors pass (moderate inversion at an intermediate V_DS). The figure is a\
report, not a gate, and its design target is the held-out limit. The worst point is given by its index\
and its V_G, V_D and V_S in volts."
}

# How the capacitances were measured and fitted, from the settings in use
proc ::lacet::report::capacitance_text {} {
    set levels [lmap level $::lacet::capacitance::drains {format %g $level}]
    return "The kit device's small-signal capacitances were taken at [llength $::lacet::capacitance::gates]\
gate levels ([join $::lacet::capacitance::gates {, }] VDD), drain levels of [join $levels {, }] VDD and\
source levels of [join $::lacet::capacitance::sources {, }] VDD, from the imaginary terminal current over\
omega of ngspice AC runs at [format %g $::lacet::capacitance::frequency] Hz with one terminal driven at a time.\
The AC runs give the whole capacitance, where the BSIM4 operating-point values split it into intrinsic,\
overlap and junction parts and report only the constant part of the overlap. No point sits at V_DS = 0,\
where the kit's charge partition changes side and its capacitances jump. C'ox, the overlap per side and\
the gate-edge junction (its zero-bias capacitance, built-in voltage PB and grading MJ) were fitted on\
the relative errors with the current parameters held, first by least squares (at most\
$::lacet::capacitance::iterations iterations) and then by passes of a power norm\
([join $::lacet::capacitance::powers {, }], at most $::lacet::capacitance::pass_iterations iterations each)\
that lower the worst point, and the set with the least worst error was kept. The bounds are 0.1 to 100\
fF/um^2 for C'ox, 1e-21 to 1e-12 F for the overlap and the junction, 0.1 to 5 V for PB and\
[join $::lacet::capacitance::grading { to }] for MJ. v_lim is 2 I_S / (W n C'ox\
phi_t zeta), from equation 4b and the I_S normalisation. The design target of the worst error is\
[format %g $::lacet::capacitance::target_pct] %, and a DEVICE that misses it is listed on signoff/pending."
}

# What the fit stages of the device fit report did, from the fit's own settings
proc ::lacet::report::stage_text {} {
    return "Each stage gives its Levenberg-Marquardt iterations and what ended it: the relative cost change fell\
below the tolerance, or the count of $::lacet::fit::iterations was reached. The minimax stage raises the\
relative errors above threshold to a power norm that grows each pass ([join $::lacet::fit::powers {, }]\
and then the last again), with at most $::lacet::fit::pass_iterations iterations a pass and the points below\
threshold in a weighted least-squares term beside it. It ends when its worst training error above\
threshold changes by at most [format %g [expr {100.0 * $::lacet::fit::settle}]] % over\
$::lacet::fit::settle_passes passes (settled) or after $::lacet::fit::passes passes (count). The fit runs on a\
C++ copy of the evaluator, and at the start and after every stage of both fits its currents at every kept\
sweep point are compared with the Tcl evaluator's. The count of currents compared is given, and every one\
of them was equal to the bit, or the fit would have failed. Each fit ran in a process of its own on one\
core."
}

# Signoff configuration of the device figures, one set of rows a device
proc ::lacet::report::devices_toml {figures} {
    set lines [list \
        "# Generated by lacet report devices from the device set and the last build; do not edit." \
        "# A DEVICE whose held-out worst error misses its limit has no held-out row and stands on" \
        "# signoff/pending with its measured error. The symmetry and treetop rows judge the evaluator" \
        "# at each fitted parameter set, so they stand for every DEVICE. The rows of the locked limits" \
        "# file (the worst of each figure over the device set, and the held-out rows it holds) are" \
        "# left out here, because an included file may not repeat a row." \
        {include = "signoff/lacet_devices.limits.toml"} "" \
        {[models]} \
        {no_liberty = "the device figures are spec rows printed by the devices bench; the cell views are judged in lacet_kit"} "" \
        {[[bench]]} {name = "devices"} {command = "tclsh bin/lacet bench devices"} \
        {no_corners = "the sweeps run at the device set's own temperatures (27 C, and 25 C for the cell group) and are read back here"} "" \
        {[[rebuilt]]} {committed = "views/datasheets/nfet_01v8.svg"} {built = "build/datasheets/nfet_01v8.svg"} ""]
    set rows {
        oddness oddness max 1e-9
            "largest I(V_X) + I(-V_X) and I(0) over the largest current, Gummel circuit"
        continuity_min continuity_min min 3
            "second-derivative jump at h over the jump at h/4, least of q = 10 and 30 at the Gummel midpoint"
        continuity_max continuity_max max 5
            "second-derivative jump at h over the jump at h/4, greatest of q = 10 and 30 at the Gummel midpoint"
        treetop_rising treetop_rising min 5
            "treetop steps from V_S = 0 to 1 V (scaled with VDD) whose g_m/I_D peak rises"
        treetop_peak treetop_peak_mphit max 0.99999
            "highest g_m/I_D peak times m phi_t, below its weak-inversion limit 1/(m phi_t)"
        treetop_edges treetop_edges max 0
            "treetop peaks that sit on the edge of the V_G search from V_S to V_S + VDD"
        va_current va_current max 1e-6
            "largest relative difference of the OSDI device's current from the Tcl evaluator's, every sweep bias with at least 1 pA"
        va_charge va_charge max 1e-4
            "largest difference of the OSDI device's own C_gg, C_gd, C_gs, C_dd, C_dg, C_db, C_ss, C_sg and C_sb from the Tcl evaluator's dQ/dV over the largest of them at each bias, six bias points"
    }
    set locked [locked_rows [file join [::lacet::root] signoff lacet_devices.limits.toml]]
    foreach entry $figures {
        set device [dict get $entry device]
        set name [dict get $device name]
        set limit [::lacet::figures::limit_pct $device]
        if {[dict get $entry held_out worst_pct] <= $limit && "${name}_held_out" ni $locked} {
            lappend lines {[[spec]]} "name = \"${name}_held_out\"" "figure = \"devices.${name}_held_out_pct\"" \
                "max = $limit" {unit = "%"} "about = \"held-out worst current error above threshold\"" ""
        }
        foreach {row figure bound value about} $rows {
            lappend lines {[[spec]]} "name = \"${name}_$row\"" "figure = \"devices.${name}_$figure\"" \
                "$bound = $value" "about = \"$about\"" ""
        }
    }

    set sample [dict get [lindex $figures 0] device name]
    foreach {fault test} {
        sigma_sign acm-dibl-direction
        qa_term_dropped acm-current-saturation
        n_forced_to_one acm-dibl-shift
        partition_coefficient acm-partition-2
    } {
        lappend lines {[[fault]]} "name = \"$fault\"" "patch = \"tests/faults/$fault.patch\"" \
            {command = "tclsh tests/all.tcl acm"} "says = \"failed: $test\"" ""
    }
    lappend lines {[[fault]]} {name = "plain_abs"} {patch = "tests/faults/plain_abs.patch"} \
        "fails = \"spec:${sample}_continuity_min\"" ""
    lappend lines {[[fault]]} {name = "sigma_sign_fast"} {patch = "tests/faults/sigma_sign_fast.patch"} \
        {build = "make -C src/lmsolve"} {command = "tclsh tests/all.tcl acm"} {says = "failed: acm-fast-1"} ""
    foreach fault {sigma_sign_va qa_term_dropped_va plain_abs_va n_forced_to_one_va} {
        lappend lines {[[fault]]} "name = \"$fault\"" "patch = \"tests/faults/$fault.patch\"" \
            {build = "make osdi"} "fails = \"spec:${sample}_va_current\"" ""
    }
    foreach fault {charge_partition_va source_junction_va} {
        lappend lines {[[fault]]} "name = \"$fault\"" "patch = \"tests/faults/$fault.patch\"" \
            {build = "make osdi"} "fails = \"spec:${sample}_va_charge\"" ""
    }
    return [join $lines \n]
}

# Names of the spec rows that a locked limits file holds
proc ::lacet::report::locked_rows {path} {
    set names {}
    set number 0
    foreach line [split [::lacet::read_text $path] \n] {
        incr number
        if {[regexp {^\s*name\s*=} $line]} {
            if {![regexp {^\s*name\s*=\s*"([^"]+)"\s*$} $line -> name]} {
                ::lacet::fail $path "line $number" "a row name must be one quoted string"
            }
            lappend names $name
        }
    }
    return $names
}

# One inverter deck of the kit's BSIM4 devices or of the ACM devices on OSDI
proc ::lacet::report::cost_deck {model points stop} {
    set tran "let lacet_points = 0\nprint lacet_points"
    if {$stop ne ""} {
        set tran "tran 1p $stop\nlet lacet_points = length(time)\nprint lacet_points"
    }
    set fields [dict create POINTS $points TRAN $tran]
    set pair {nfet_01v8_l0p15_w1_t27 pfet_01v8_hvt_l0p15_w1_t27}
    if {$model eq "kit"} {
        dict set fields MODEL "kit BSIM4"
        dict set fields LOAD [::lacet::kit::model_lines]
        dict set fields PRELOAD ""
        dict set fields DEVICES [join [list \
            "xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
            "xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"] \n]
        set loaded [::lacet::kit::model_files]
    } else {
        set osdi [::lacet::veriloga::osdi]
        if {![file exists $osdi]} {
            ::lacet::fail $osdi file "the OSDI device is missing, run make osdi"
        }
        dict set fields MODEL "ACM on OSDI"
        dict set fields LOAD ""
        dict set fields PRELOAD "pre_osdi '[file normalize $osdi]'"
        set lines {}
        foreach name $pair node {"y a 0 0" "y a vdd vdd"} {
            set device [lindex [::lacet::devices::select [list $name]] 0]
            set values [dict get [::lacet::fit::read [::lacet::fit::path $name]] values]
            set capacitances [dict get [::lacet::capacitance::read_fit [::lacet::capacitance::fit_path $name]] capacitances]
            lappend lines "N[string index $name 0] $node card_$name" \
                ".model card_$name acm [::lacet::veriloga::card $device $values $capacitances]"
        }
        dict set fields DEVICES [join $lines \n]
        set loaded [list $osdi]
    }
    return [::lacet::runner::deck cost.sp "cost $model $points $stop" $fields $loaded]
}

# Seconds per operating point and per transient point of one model, each
# from the difference of a short and a long run, so the load cancels
proc ::lacet::report::cost {directory model} {
    set runs [dict create]
    foreach {key points stop} {op_short 20 "" op_long 2020 "" tran_short 0 2n tran_long 0 22n} {
        set name cost_${model}_$key.sp
        ::lacet::write_atomic [file join $directory $name] [cost_deck $model $points $stop]
        set seconds [raw $directory $name]
        set output [::lacet::read_text [file join $directory [file rootname $name].out]]
        if {![regexp -line {^lacet_points = ([0-9.e+]+)$} $output -> count]} {
            ::lacet::fail [file join $directory $name] points "no transient point count in the output"
        }
        dict set runs $key [list [::lacet::number $name points $count] $seconds]
    }
    lassign [dict get $runs op_short] - opShort
    lassign [dict get $runs op_long] - opLong
    lassign [dict get $runs tran_short] stepsShort tranShort
    lassign [dict get $runs tran_long] stepsLong tranLong
    if {$stepsLong <= $stepsShort} {
        ::lacet::fail $directory $model "the long transient took no more points than the short one"
    }
    return [dict create op [expr {($opLong - $opShort) / 2000.0}] \
        tran [expr {($tranLong - $tranShort) / ($stepsLong - $stepsShort)}] \
        steps [expr {int($stepsLong - $stepsShort)}]]
}

proc ::lacet::report::raw {directory deck} {
    set here [pwd]
    cd $directory
    set started [clock milliseconds]
    try {
        exec env OMP_NUM_THREADS=1 ngspice -b $deck >& [file rootname $deck].out
    } on error {message} {
        ::lacet::fail [file join $directory $deck] ngspice "direct run failed: $message"
    } finally {
        cd $here
    }
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}
