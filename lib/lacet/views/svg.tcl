# SVG plots

namespace eval ::lacet::svg {
    # plot margins inside a panel, in pixels
    variable margins {left 64 right 14 top 28 bottom 44}
    # about 6 px a character at the tick and label font sizes
    variable character 6.0
    # legend placement: its gap from the plot frame and from any series,
    # and the cell of the occupancy grid, in pixels
    variable inset 4
    variable clearance 3
    variable cell 2.0
}

proc ::lacet::svg::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc ::lacet::svg::number {value} {
    return [format %.2f $value]
}

# Check that every value of a series is a finite number
proc ::lacet::svg::finite {context values} {
    lassign $context flavour panel
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            ::lacet::fail $flavour $panel "the plotted series holds '$value', not a finite number"
        }
    }
}

# Linear axis: a nice step and the ticks that cover low to high
proc ::lacet::svg::linear {context low high {target 5}} {
    finite $context [list $low $high]
    set low [expr {double($low)}]
    set high [expr {double($high)}]
    if {$high < $low} {
        lassign $context flavour panel
        ::lacet::fail $flavour $panel "axis range $low to $high is reversed"
    }

    # widen a single value so that it sits inside a range
    if {$high == $low} {
        set pad [expr {$low == 0 ? 1.0 : 0.1 * abs($low)}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set raw [expr {($high - $low) / double($target)}]
    set magnitude [expr {pow(10.0, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw * (1.0 - 1e-9)} {
            break
        }
    }
    set first [expr {int(floor($low / $step + 1e-9))}]
    set last [expr {int(ceil($high / $step - 1e-9))}]
    set ticks {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend ticks [expr {$k * $step}]
    }
    set digits [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set labels [lmap tick $ticks {
        set text [format %.${digits}f $tick]
        expr {[regexp {^-0(\.0*)?$} $text] ? [string range $text 1 end] : $text}
    }]
    return [dict create kind linear low [lindex $ticks 0] high [lindex $ticks end] \
        ticks $ticks labels $labels step $step]
}

# Logarithmic axis over whole decades, labelled every decade up to eight
# decades and every few decades beyond
proc ::lacet::svg::logarithmic {context low high} {
    finite $context [list $low $high]
    lassign $context flavour panel
    if {$low <= 0 || $high <= 0} {
        ::lacet::fail $flavour $panel "a log axis needs positive values, not $low to $high"
    }
    if {$high < $low} {
        ::lacet::fail $flavour $panel "axis range $low to $high is reversed"
    }
    set first [expr {int(floor(log10($low) + 1e-9))}]
    set last [expr {int(ceil(log10($high) - 1e-9))}]
    if {$last == $first} {
        incr last
    }
    set every [expr {$last - $first > 8 ? int(ceil(($last - $first) / 8.0)) : 1}]
    set ticks {}
    set labels {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend ticks [expr {pow(10.0, $k)}]
        if {($k - $first) % $every == 0} {
            lappend labels 1e$k
        } else {
            lappend labels ""
        }
    }
    return [dict create kind log low [lindex $ticks 0] high [lindex $ticks end] \
        ticks $ticks labels $labels decades [expr {$last - $first}]]
}

# A panel of plot area, axes and titles at x, y of size width by height
proc ::lacet::svg::plot {context x y width height xaxis yaxis title xlabel ylabel} {
    variable margins
    return [dict create context $context x $x y $y width $width height $height \
        left [expr {$x + [dict get $margins left]}] right [expr {$x + $width - [dict get $margins right]}] \
        top [expr {$y + [dict get $margins top]}] bottom [expr {$y + $height - [dict get $margins bottom]}] \
        xaxis $xaxis yaxis $yaxis title $title xlabel $xlabel ylabel $ylabel]
}

# Fraction of an axis at a value
proc ::lacet::svg::fraction {axis value} {
    set low [dict get $axis low]
    set high [dict get $axis high]
    if {[dict get $axis kind] eq "log"} {
        return [expr {(log10($value) - log10($low)) / (log10($high) - log10($low))}]
    }
    return [expr {($value - $low) / double($high - $low)}]
}

proc ::lacet::svg::xpixel {plot value} {
    set left [dict get $plot left]
    return [expr {$left + [fraction [dict get $plot xaxis] $value] * ([dict get $plot right] - $left)}]
}

proc ::lacet::svg::ypixel {plot value} {
    set bottom [dict get $plot bottom]
    return [expr {$bottom - [fraction [dict get $plot yaxis] $value] * ($bottom - [dict get $plot top])}]
}

# Frame, grid, ticks, tick labels and titles of a panel
proc ::lacet::svg::frame {plot} {
    set left [dict get $plot left]
    set right [dict get $plot right]
    set top [dict get $plot top]
    set bottom [dict get $plot bottom]
    set lines {}
    lappend lines [format {<text x="%s" y="%s" class="title">%s</text>} [number $left] \
        [number [expr {[dict get $plot y] + 16}]] [escape [dict get $plot title]]]

    # grid lines and tick labels
    foreach tick [dict get $plot xaxis ticks] label [dict get $plot xaxis labels] {
        set px [number [xpixel $plot $tick]]
        lappend lines [format {<line x1="%s" y1="%s" x2="%s" y2="%s" class="grid"/>} $px [number $top] $px [number $bottom]]
        if {$label ne ""} {
            lappend lines [format {<text x="%s" y="%s" class="tick" text-anchor="middle">%s</text>} \
                $px [number [expr {$bottom + 14}]] [escape $label]]
        }
    }
    foreach tick [dict get $plot yaxis ticks] label [dict get $plot yaxis labels] {
        set py [number [ypixel $plot $tick]]
        lappend lines [format {<line x1="%s" y1="%s" x2="%s" y2="%s" class="grid"/>} [number $left] $py [number $right] $py]
        if {$label ne ""} {
            lappend lines [format {<text x="%s" y="%s" class="tick" text-anchor="end">%s</text>} \
                [number [expr {$left - 5}]] [number [expr {$py + 4}]] [escape $label]]
        }
    }
    lappend lines [format {<rect x="%s" y="%s" width="%s" height="%s" class="frame"/>} [number $left] [number $top] \
        [number [expr {$right - $left}]] [number [expr {$bottom - $top}]]]

    # axis titles
    lappend lines [format {<text x="%s" y="%s" class="label" text-anchor="middle">%s</text>} \
        [number [expr {($left + $right) / 2.0}]] [number [expr {$bottom + 32}]] [escape [dict get $plot xlabel]]]
    set cx [number [expr {[dict get $plot x] + 14}]]
    set cy [number [expr {($top + $bottom) / 2.0}]]
    lappend lines [format {<text x="%s" y="%s" class="label" text-anchor="middle" transform="rotate(-90 %s %s)">%s</text>} \
        $cx $cy $cx $cy [escape [dict get $plot ylabel]]]
    return $lines
}

# Check a series and keep it inside the axes, so that a point off the axes fails
proc ::lacet::svg::checked {plot points} {
    set context [dict get $plot context]
    lassign $context flavour panel
    finite $context [concat {*}$points]
    foreach point $points {
        lassign $point x y
        foreach {axis value} [list xaxis $x yaxis $y] {
            set range [dict get $plot $axis]
            if {[dict get $range kind] eq "log" && $value <= 0} {
                ::lacet::fail $flavour $panel "the value $value cannot go on a log axis"
            }
            set where [fraction $range $value]
            if {$where < -1e-9 || $where > 1.0 + 1e-9} {
                ::lacet::fail $flavour $panel "the value $value lies outside its axis"
            }
        }
    }
}

# A polyline through a series of {x y} points
proc ::lacet::svg::line {plot points colour {dash ""} {width 1.5}} {
    checked $plot $points
    set coordinates [lmap point $points {
        lassign $point x y
        string cat [number [xpixel $plot $x]] , [number [ypixel $plot $y]]
    }]
    set dashing [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
    return [list [format {<polyline points="%s" fill="none" stroke="%s" stroke-width="%s"%s/>} \
        [join $coordinates " "] $colour $width $dashing]]
}

# A marker at each point of a series
proc ::lacet::svg::markers {plot points colour shape {size 2.5}} {
    checked $plot $points
    set lines {}
    foreach point $points {
        lassign $point x y
        set px [xpixel $plot $x]
        set py [ypixel $plot $y]
        if {$shape eq "diamond"} {
            set size2 [expr {$size * 1.6}]
            lappend lines [format {<polygon points="%s,%s %s,%s %s,%s %s,%s" fill="none" stroke="%s" stroke-width="1.4"/>} \
                [number $px] [number [expr {$py - $size2}]] [number [expr {$px + $size2}]] [number $py] \
                [number $px] [number [expr {$py + $size2}]] [number [expr {$px - $size2}]] [number $py] $colour]
        } else {
            lappend lines [format {<circle cx="%s" cy="%s" r="%s" fill="%s"/>} [number $px] [number $py] $size $colour]
        }
    }
    return $lines
}

# Histogram bars from bin edges and counts
proc ::lacet::svg::bars {plot edges counts colour} {
    checked $plot [lmap edge $edges {list $edge 0}]
    set lines {}
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] count $counts {
        if {$count == 0} {
            continue
        }
        checked $plot [list [list $low $count]]
        set x0 [xpixel $plot $low]
        set x1 [xpixel $plot $high]
        set y0 [ypixel $plot $count]
        lappend lines [format {<rect x="%s" y="%s" width="%s" height="%s" fill="%s" stroke="#ffffff" stroke-width="0.5"/>} \
            [number $x0] [number $y0] [number [expr {$x1 - $x0}]] [number [expr {[dict get $plot bottom] - $y0}]] $colour]
    }
    return $lines
}

# Width and height of a legend laid out in a number of columns
proc ::lacet::svg::legend_size {entries columns} {
    variable character
    set longest [tcl::mathfunc::max {*}[lmap entry $entries {string length [lindex $entry 0]}]]
    set rows [expr {([llength $entries] + $columns - 1) / $columns}]
    return [list [expr {$columns * (36 + $character * $longest)}] [expr {14 * $rows + 6}]]
}

# Cells of the plot area that a drawn series passes through, as a table of
# running sums, one series a {line points} or {markers points radius}
proc ::lacet::svg::occupancy {plot series} {
    variable cell
    set left [dict get $plot left]
    set top [dict get $plot top]
    set columns [expr {int(ceil(([dict get $plot right] - $left) / $cell))}]
    set rows [expr {int(ceil(([dict get $plot bottom] - $top) / $cell))}]
    set marked [lrepeat [expr {$columns * $rows}] 0]

    # mark the cells under each marker and under samples a pixel apart along each segment
    foreach entry $series {
        lassign $entry kind points radius
        set pixels [lmap point $points {list [xpixel $plot [lindex $point 0]] [ypixel $plot [lindex $point 1]]}]
        if {$kind eq "markers"} {
            foreach pixel $pixels {
                lassign $pixel px py
                set i0 [expr {max(0, int(floor(($px - $radius - $left) / $cell)))}]
                set i1 [expr {min($columns - 1, int(floor(($px + $radius - $left) / $cell)))}]
                set j0 [expr {max(0, int(floor(($py - $radius - $top) / $cell)))}]
                set j1 [expr {min($rows - 1, int(floor(($py + $radius - $top) / $cell)))}]
                for {set j $j0} {$j <= $j1} {incr j} {
                    for {set i $i0} {$i <= $i1} {incr i} {
                        lset marked [expr {$j * $columns + $i}] 1
                    }
                }
            }
            continue
        }
        foreach start [lrange $pixels 0 end-1] end [lrange $pixels 1 end] {
            lassign $start x0 y0
            lassign $end x1 y1
            set samples [expr {int(ceil(hypot($x1 - $x0, $y1 - $y0))) + 1}]
            for {set k 0} {$k <= $samples} {incr k} {
                set i [expr {int(floor(($x0 + ($x1 - $x0) * $k / $samples - $left) / $cell))}]
                set j [expr {int(floor(($y0 + ($y1 - $y0) * $k / $samples - $top) / $cell))}]
                lset marked [expr {min($rows - 1, max(0, $j)) * $columns + min($columns - 1, max(0, $i))}] 1
            }
        }
    }

    # sum the marks, one row and one column of zeros ahead
    set sums [lrepeat [expr {($columns + 1) * ($rows + 1)}] 0]
    for {set j 0} {$j < $rows} {incr j} {
        set running 0
        for {set i 0} {$i < $columns} {incr i} {
            incr running [lindex $marked [expr {$j * $columns + $i}]]
            lset sums [expr {($j + 1) * ($columns + 1) + $i + 1}] \
                [expr {$running + [lindex $sums [expr {$j * ($columns + 1) + $i + 1}]]}]
        }
    }
    return [dict create left $left top $top columns $columns rows $rows sums $sums]
}

# Count the marked cells that a box of x, y, width and height touches
proc ::lacet::svg::marked {grid x y width height} {
    variable cell
    set columns [dict get $grid columns]
    set rows [dict get $grid rows]
    set sums [dict get $grid sums]
    set i0 [expr {max(0, int(floor(($x - [dict get $grid left]) / $cell)))}]
    set i1 [expr {min($columns, int(floor(($x + $width - [dict get $grid left]) / $cell)) + 1)}]
    set j0 [expr {max(0, int(floor(($y - [dict get $grid top]) / $cell)))}]
    set j1 [expr {min($rows, int(floor(($y + $height - [dict get $grid top]) / $cell)) + 1)}]
    if {$i1 <= $i0 || $j1 <= $j0} {
        return 0
    }
    set stride [expr {$columns + 1}]
    return [expr {[lindex $sums [expr {$j1 * $stride + $i1}]] - [lindex $sums [expr {$j0 * $stride + $i1}]]
        - [lindex $sums [expr {$j1 * $stride + $i0}]] + [lindex $sums [expr {$j0 * $stride + $i0}]]}]
}

# Place a box of a size against an edge of the plot area, clear of every
# marked cell and as near a corner as it goes, or give an empty list
proc ::lacet::svg::spot {plot grid size} {
    variable inset
    variable clearance
    lassign $size width height
    set low [expr {[dict get $plot left] + $inset}]
    set high [expr {[dict get $plot right] - $inset - $width}]
    set upper [expr {[dict get $plot top] + $inset}]
    set lower [expr {[dict get $plot bottom] - $inset - $height}]
    if {$high < $low || $lower < $upper} {
        return {}
    }

    # candidates along the four edges, each with its distance from the
    # nearest corner and that corner's rank: top-right, top-left, bottom-right, bottom-left
    set candidates {}
    for {set x $low} {$x <= $high} {set x [expr {$x + 2.0}]} {
        set fromRight [expr {$high - $x}]
        set fromLeft [expr {$x - $low}]
        set distance [expr {min($fromRight, $fromLeft)}]
        lappend candidates [list $distance [expr {$fromRight <= $fromLeft ? 0 : 1}] $x $upper] \
            [list $distance [expr {$fromRight <= $fromLeft ? 2 : 3}] $x $lower]
    }
    for {set y $upper} {$y <= $lower} {set y [expr {$y + 2.0}]} {
        set fromTop [expr {$y - $upper}]
        set fromBottom [expr {$lower - $y}]
        set distance [expr {min($fromTop, $fromBottom)}]
        lappend candidates [list $distance [expr {$fromTop <= $fromBottom ? 0 : 2}] $high $y] \
            [list $distance [expr {$fromTop <= $fromBottom ? 1 : 3}] $low $y]
    }
    foreach candidate [lsort -real -index 0 [lsort -integer -index 1 $candidates]] {
        lassign $candidate - - x y
        if {[marked $grid [expr {$x - $clearance}] [expr {$y - $clearance}] \
                [expr {$width + 2 * $clearance}] [expr {$height + 2 * $clearance}]] == 0} {
            return [list $x $y]
        }
    }
    return {}
}

# Legend at x, y in a number of columns, one entry a {text colour dash marker}
proc ::lacet::svg::legend {plot entries place {columns 1}} {
    lassign $place left top
    lassign [legend_size $entries $columns] width height
    set rows [expr {([llength $entries] + $columns - 1) / $columns}]
    set pitch [expr {$width / $columns}]
    set lines [list {<g class="key">} [format {<rect x="%s" y="%s" width="%s" height="%s" class="legend"/>} \
        [number $left] [number $top] [number $width] [number $height]]]
    set k 0
    foreach entry $entries {
        lassign $entry text colour dash marker
        set x [expr {$left + ($k / $rows) * $pitch}]
        set y [expr {$top + 14 * ($k % $rows + 1)}]
        set dashing [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
        if {$marker eq "circle"} {
            lappend lines [format {<circle cx="%s" cy="%s" r="2.5" fill="%s"/>} [number [expr {$x + 15}]] [number [expr {$y - 4}]] $colour]
        } elseif {$marker eq "diamond"} {
            lappend lines [format {<polygon points="%s,%s %s,%s %s,%s %s,%s" fill="none" stroke="%s" stroke-width="1.4"/>} \
                [number [expr {$x + 15}]] [number [expr {$y - 8}]] [number [expr {$x + 19}]] [number [expr {$y - 4}]] \
                [number [expr {$x + 15}]] [number $y] [number [expr {$x + 11}]] [number [expr {$y - 4}]] $colour]
        } else {
            lappend lines [format {<line x1="%s" y1="%s" x2="%s" y2="%s" stroke="%s" stroke-width="1.6"%s/>} \
                [number [expr {$x + 6}]] [number [expr {$y - 4}]] [number [expr {$x + 24}]] [number [expr {$y - 4}]] $colour $dashing]
        }
        lappend lines [format {<text x="%s" y="%s" class="tick">%s</text>} [number [expr {$x + 30}]] [number $y] [escape $text]]
        incr k
    }
    lappend lines {</g>}
    return $lines
}

# A sentence under a panel, broken at spaces to the panel's width
proc ::lacet::svg::note {plot text} {
    variable character
    set most [expr {int([dict get $plot width] / $character)}]

    # keep a number with its unit and both sides of an equals sign on one line
    set text [regsub -all {([0-9]) } [regsub -all { = } $text "\u00a0=\u00a0"] "\\1\u00a0"]
    set rows {}
    set row ""
    foreach word [split $text " "] {
        if {$row ne "" && [string length "$row $word"] > $most} {
            lappend rows $row
            set row $word
        } else {
            set row [string trimleft "$row $word"]
        }
    }
    lappend rows $row
    set y [expr {[dict get $plot y] + [dict get $plot height] + 4}]
    set lines {}
    foreach row $rows {
        lappend lines [format {<text x="%s" y="%s" class="label">%s</text>} [number [dict get $plot x]] [number $y] \
            [escape [string map [list \u00a0 " "] $row]]]
        set y [expr {$y + 13}]
    }
    return $lines
}

# A table of rows of cells, each column at its own x offset
proc ::lacet::svg::table {x y columns rows {step 15}} {
    set lines {}
    foreach row $rows {
        set y [expr {$y + $step}]
        foreach cell $row offset $columns {
            if {$cell eq ""} {
                continue
            }
            lappend lines [format {<text x="%s" y="%s" class="cell">%s</text>} [number [expr {$x + $offset}]] [number $y] [escape $cell]]
        }
    }
    return $lines
}

# A whole document of a width, a height and its body lines
proc ::lacet::svg::document {width height title body} {
    set head [list {<?xml version="1.0" encoding="UTF-8"?>} \
        [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" font-family="DejaVu Sans, Arial, sans-serif">} \
            $width $height $width $height] \
        "<title>[escape $title]</title>" \
        {<style>} \
        {.title { font-size: 13px; font-weight: bold; fill: #111111; }} \
        {.label { font-size: 11px; fill: #111111; }} \
        {.tick { font-size: 10px; fill: #333333; }} \
        {.cell { font-size: 11px; fill: #111111; }} \
        {.head { font-size: 18px; font-weight: bold; fill: #111111; }} \
        {.verdict { font-size: 13px; font-weight: bold; }} \
        {.grid { stroke: #dddddd; stroke-width: 0.6; }} \
        {.frame { fill: none; stroke: #444444; stroke-width: 1; }} \
        {.legend { fill: #ffffff; fill-opacity: 0.85; stroke: #aaaaaa; stroke-width: 0.6; }} \
        {</style>} \
        [format {<rect x="0" y="0" width="%d" height="%d" fill="#ffffff"/>} $width $height]]
    return "[join [concat $head $body [list </svg>]] \n]\n"
}
