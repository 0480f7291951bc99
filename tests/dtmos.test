# device
test dtmos-device-pfet {a pfet is no DTMOS element device} -body {
    rejected {snerra::dtmos pfet_01v8 10 1 3 24 -rows 2}
} -returnCodes error -match regexp -result {^snerra: device 'pfet_01v8' is not a DTMOS element device}

test dtmos-device-unknown {unknown device} -body {
    rejected {snerra::dtmos nfet_99v9 10 1 3 24 -rows 2}
} -returnCodes error -match regexp -result {^snerra: device 'nfet_99v9'}

# finger width
test dtmos-w-below {w below 1 um} -body {
    rejected {snerra::dtmos nfet_01v8 0.99 1 3 24 -rows 2}
} -returnCodes error -result {snerra: w is 0.99 um, below the limit of 1.0 um}

test dtmos-w-above {w above 20 um} -body {
    rejected {snerra::dtmos nfet_01v8 20.01 1 3 24 -rows 2}
} -returnCodes error -result {snerra: w is 20.01 um, above the limit of 20.0 um}

test dtmos-w-min {w at 1 um and l at 0.5 um draw clean} -body {
    clean {snerra::dtmos nfet_01v8 1 0.5 3 24 -rows 2}
} -result {}

test dtmos-w-max {w at 20 um and l at 4 um draw clean} -body {
    clean {snerra::dtmos nfet_01v8 20 4 2 2 -rows 1}
} -result {}

# finger length
test dtmos-l-below {l below 0.5 um} -body {
    rejected {snerra::dtmos nfet_01v8 10 0.49 3 24 -rows 2}
} -returnCodes error -result {snerra: l is 0.49 um, below the limit of 0.5 um}

test dtmos-l-above {l above 4 um} -body {
    rejected {snerra::dtmos nfet_01v8 10 4.01 3 24 -rows 2}
} -returnCodes error -result {snerra: l is 4.01 um, above the limit of 4.0 um}

# the kit's lmin for the lvt device, where it is above 0.5 um
lassign [snerra::device_limits nfet_01v8_lvt] - - lvt_lmin
set lvt_limit [expr {max($lvt_lmin, 0.5)}]

test dtmos-lvt-l-below {lvt l below its limit} -body {
    rejected [list snerra::dtmos nfet_01v8_lvt 10 [expr {$::lvt_limit - 0.01}] 3 24 -rows 2]
} -returnCodes error -result "snerra: l is [expr {$lvt_limit - 0.01}] um, below the limit of $lvt_limit um"

test dtmos-lvt-l-min {lvt l at its limit draws clean} -body {
    clean [list snerra::dtmos nfet_01v8_lvt 5 $::lvt_limit 2 8 -rows 1]
} -result {}

# unit counts
test dtmos-units1-below {one unit of D1} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 1 24 -rows 2}
} -returnCodes error -result {snerra: units1 is 1, outside the limits 2 to 64}

test dtmos-units1-above {65 units of D1} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 65 64 -rows 2}
} -returnCodes error -result {snerra: units1 is 65, outside the limits 2 to 64}

test dtmos-units1-fraction {units1 not an integer} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2.5 24 -rows 2}
} -returnCodes error -result {snerra: units1 must be an integer, got '2.5'}

test dtmos-units1-over {more units in D1 than in D2} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 10 8 -rows 1}
} -returnCodes error -match regexp -result {^snerra: units1 is 10, above units2 \(8\)}

test dtmos-units1-equal {D1 as large as D2, without dummies, draws clean} -body {
    clean {snerra::dtmos nfet_01v8 2 1 24 24 -rows 2}
} -result {}

test dtmos-units1-odd-places {an odd D1 with too few centred places left} -body {
    rejected {snerra::dtmos nfet_01v8 2 1 23 24 -rows 2}
} -returnCodes error -match regexp -result {^snerra: units1 is 23, but only 21 places}

test dtmos-units1-odd-most {the largest odd D1 of 24 units draws clean} -body {
    clean {snerra::dtmos nfet_01v8 2 1 21 24 -rows 2}
} -result {}

test dtmos-units2-below {one unit of D2} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 1 -rows 1}
} -returnCodes error -result {snerra: units2 is 1, outside the limits 2 to 64}

test dtmos-units2-above {65 units of D2} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 65 -rows 1}
} -returnCodes error -result {snerra: units2 is 65, outside the limits 2 to 64}

test dtmos-units2-odd {an odd D2} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 25 -rows 1}
} -returnCodes error -match regexp -result {^snerra: units2 is 25, odd}

test dtmos-units2-fraction {units2 not an integer} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 24.0 -rows 2}
} -returnCodes error -result {snerra: units2 must be an integer, got '24.0'}

test dtmos-units-min {two units of each draw clean} -body {
    clean {snerra::dtmos nfet_01v8 10 1 2 2 -rows 1}
} -result {}

test dtmos-units-max {64 units of each draw clean} -body {
    clean {snerra::dtmos nfet_01v8 1 0.5 64 64 -rows 1}
} -result {}

# rows
test dtmos-rows-below {no rows} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 16 -rows 0}
} -returnCodes error -result {snerra: -rows is 0, outside the limits 1 to 8}

test dtmos-rows-above {nine rows} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 18 -rows 9}
} -returnCodes error -result {snerra: -rows is 9, outside the limits 1 to 8}

test dtmos-rows-text {rows not an integer} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 16 -rows two}
} -returnCodes error -result {snerra: -rows must be an integer, got 'two'}

test dtmos-rows-min {one row draws clean} -body {
    clean {snerra::dtmos nfet_01v8 10 1 2 16 -rows 1}
} -result {}

test dtmos-rows-max {eight rows draw clean} -body {
    clean {snerra::dtmos nfet_01v8 1 1 2 16 -rows 8}
} -result {}

test dtmos-rows-share {rows that do not share a well's units equally} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 5}
} -returnCodes error -match regexp -result {^snerra: -rows 5 cannot share the 12 units}

test dtmos-rows-odd-one {an odd D1 in one row} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 1}
} -returnCodes error -match regexp -result {^snerra: -rows is 1, but an odd D1 needs at least 2 rows}

test dtmos-rows-odd-two {an odd D1 in two rows draws clean} -body {
    clean {snerra::dtmos nfet_01v8 10 1 3 16 -rows 2}
} -result {}

test dtmos-rows-columns {an odd D1 with too few columns to centre it} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 6}
} -returnCodes error -match regexp -result {^snerra: -rows leave 2 columns in each well, too few}

# nets
test dtmos-nodes-one {one node} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -nodes X}
} -returnCodes error -match regexp -result {^snerra: -nodes must name the two element nodes}

test dtmos-nodes-three {three nodes} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -nodes {X D2 Y}}
} -returnCodes error -match regexp -result {^snerra: -nodes must name the two element nodes}

test dtmos-nodes-same {both elements on one node} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -nodes {X X}}
} -returnCodes error -match regexp -result {^snerra: -nodes names X as both D1 node and D2 node}

test dtmos-nodes-name {a node that is not a net name} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -nodes {X 2D}}
} -returnCodes error -match regexp -result {^snerra: -nodes '2D' is not a net name}

test dtmos-nodes-other {other node names draw clean} -body {
    clean {snerra::dtmos nfet_01v8 10 1 3 16 -rows 2 -nodes {QA QB} -source GND}
} -result {}

test dtmos-source-node1 {the source on the D1 node} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -source X}
} -returnCodes error -match regexp -result {^snerra: -(nodes|source) names X as both D1 node and source}

test dtmos-source-node2 {the source on the D2 node} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -nodes {QA QB} -source QB}
} -returnCodes error -match regexp -result {^snerra: -(nodes|source) names QB as both D2 node and source}

test dtmos-source-name {a source that is not a net name} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -source 1V}
} -returnCodes error -match regexp -result {^snerra: -source '1V' is not a net name}

# garbled numbers
test dtmos-w-abc {w given as 'abc'} -body {
    rejected {snerra::dtmos nfet_01v8 abc 1 2 24 -rows 2}
} -returnCodes error -result {snerra: w must be a number, got 'abc'}

test dtmos-w-1e {w given as '1e'} -body {
    rejected {snerra::dtmos nfet_01v8 1e 1 2 24 -rows 2}
} -returnCodes error -result {snerra: w must be a number, got '1e'}

test dtmos-w-nan {w given as 'nan'} -body {
    rejected {snerra::dtmos nfet_01v8 nan 1 2 24 -rows 2}
} -returnCodes error -result {snerra: w must be a number, got 'nan'}

test dtmos-w-0x10 {w given as '0x10'} -body {
    rejected {snerra::dtmos nfet_01v8 0x10 1 2 24 -rows 2}
} -returnCodes error -match regexp -result {^snerra: w .*0x10}

test dtmos-l-abc {l given as 'abc'} -body {
    rejected {snerra::dtmos nfet_01v8 10 abc 2 24 -rows 2}
} -returnCodes error -result {snerra: l must be a number, got 'abc'}

test dtmos-l-1e {l given as '1e'} -body {
    rejected {snerra::dtmos nfet_01v8 10 1e 2 24 -rows 2}
} -returnCodes error -result {snerra: l must be a number, got '1e'}

test dtmos-l-nan {l given as 'nan'} -body {
    rejected {snerra::dtmos nfet_01v8 10 nan 2 24 -rows 2}
} -returnCodes error -result {snerra: l must be a number, got 'nan'}

test dtmos-l-0x10 {l given as '0x10'} -body {
    rejected {snerra::dtmos nfet_01v8 10 0x10 2 24 -rows 2}
} -returnCodes error -match regexp -result {^snerra: l .*0x10}

test dtmos-units1-abc {units1 given as 'abc'} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 abc 24 -rows 2}
} -returnCodes error -result {snerra: units1 must be an integer, got 'abc'}

test dtmos-units1-1e {units1 given as '1e'} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 1e 24 -rows 2}
} -returnCodes error -result {snerra: units1 must be an integer, got '1e'}

test dtmos-units1-nan {units1 given as 'nan'} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 nan 24 -rows 2}
} -returnCodes error -result {snerra: units1 must be an integer, got 'nan'}

test dtmos-units1-0x10 {units1 given as '0x10'} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 0x10 24 -rows 2}
} -returnCodes error -match regexp -result {^snerra: units1 .*0x10}

test dtmos-units2-abc {units2 given as 'abc'} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 abc -rows 2}
} -returnCodes error -result {snerra: units2 must be an integer, got 'abc'}

test dtmos-units2-1e {units2 given as '1e'} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 1e -rows 2}
} -returnCodes error -result {snerra: units2 must be an integer, got '1e'}

test dtmos-units2-nan {units2 given as 'nan'} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 nan -rows 2}
} -returnCodes error -result {snerra: units2 must be an integer, got 'nan'}

test dtmos-units2-0x10 {units2 given as '0x10'} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 2 0x10 -rows 2}
} -returnCodes error -match regexp -result {^snerra: units2 .*0x10}

# options
test dtmos-options-odd {an option without its value} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows}
} -returnCodes error -match regexp -result {^snerra: options must be pairs}

test dtmos-options-unknown {unknown option} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -colour red}
} -returnCodes error -match regexp -result {^snerra: -colour is not an option}

test dtmos-kit {unknown kit} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -kit nokit}
} -returnCodes error -match regexp -result {^snerra: kit 'nokit'}

test dtmos-group {a group tag that is not a name} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -group 9x}
} -returnCodes error -match regexp -result {^snerra: -group must be}

test dtmos-ring-below {substrate ring below 0.41 um} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -ring 0.409}
} -returnCodes error -match regexp -result {^snerra: -ring .*limit of 0\.41 um}

test dtmos-ring-min {substrate ring of 0.41 um draws clean} -body {
    clean {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -ring 0.41}
} -result {}

# the sources drop onto the substrate ring, so the array needs one
test dtmos-w-010 {w given as '010', which Tcl reads as octal 8} -body {
    rejected {snerra::dtmos nfet_01v8 010 1 2 24 -rows 2}
} -returnCodes error -match regexp -result {^snerra: w .*010}

test dtmos-units1-010 {units1 given as '010', which Tcl reads as octal 8} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 010 24 -rows 2}
} -returnCodes error -match regexp -result {^snerra: units1 .*010}

test dtmos-w-0b1 {w given as '0b1'} -body {
    rejected {snerra::dtmos nfet_01v8 0b1 1 2 24 -rows 2}
} -returnCodes error -match regexp -result {^snerra: w .*0b1}

test dtmos-rows-reach {a well too large for its ring to tap within the latch-up reach} -body {
    rejected {snerra::dtmos nfet_01v8 20 4 3 24 -rows 2}
} -returnCodes error -result {snerra: -rows is 2, which leaves the middle of each well 21.300 um from its p+ ring, beyond the latch-up reach of 14.0 um}

test dtmos-rows-reach-past {a well whose middle is 14.005 um from its ring} -body {
    rejected {snerra::dtmos nfet_01v8 10 4 4 24 -rows 4}
} -returnCodes error -result {snerra: -rows is 4, which leaves the middle of each well 14.005 um from its p+ ring, beyond the latch-up reach of 14.0 um}

test dtmos-rows-reach-inside {a well whose middle is 13.705 um from its ring} -body {
    clean {snerra::dtmos nfet_01v8 10 3.9 4 24 -rows 4}
} -result {}

test dtmos-ring-zero {no substrate ring} -body {
    rejected {snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -ring 0}
} -returnCodes error -match regexp -result {^snerra: -ring }

# deep n-well rectangles as painted, read from the saved cell, which
# lists each one
set saved 0

proc dnwell_boxes {} {
    set name snerra_dtmos_saved_[incr ::saved]
    save $name.mag
    set channel [open $name.mag]
    set text [read $channel]
    close $channel
    set boxes {}
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {$section eq "dnwell" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend boxes [lmap v [list $x0 $y0 $x1 $y1] {magic::i2u $v}]
        }
    }
    return $boxes
}

proc well_problems {layout} {
    set painted [dnwell_boxes]
    set wells [dict get $layout wells]
    set problems {}
    if {[llength $painted] != [llength $wells]} {
        lappend problems "[llength $painted] deep n-well rectangles for [llength $wells] wells"
    }

    # each well against its painted rectangle
    set areas [dict create]
    set perimeters [dict create]
    foreach well $wells {
        set node [dict get $well node]
        set found {}
        foreach box $painted {
            if {[near $box [dict get $well box] 0.001]} {
                set found $box
            }
        }
        if {$found eq ""} {
            lappend problems "$node: no deep n-well rectangle at [dict get $well box]"
            continue
        }
        lassign $found x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        set perimeter [expr {2 * (($x1 - $x0) + ($y1 - $y0))}]
        if {![near [list [dict get $well area] [dict get $well perimeter]] [list $area $perimeter]]} {
            lappend problems "$node: returned [dict get $well area] [dict get $well perimeter],\
                painted $area $perimeter"
        }
        dict lappend areas $node $area
        dict lappend perimeters $node $perimeter
    }

    # node totals, equal on both nodes
    set totals {}
    dict for {node values} $areas {
        set measured [list [tcl::mathop::+ {*}$values] [tcl::mathop::+ {*}[dict get $perimeters $node]]]
        set returned [list [dict get $layout nodes $node area] [dict get $layout nodes $node perimeter]]
        if {![near $returned $measured]} {
            lappend problems "$node: returned totals $returned, painted $measured"
        }
        lappend totals $measured
    }
    if {[llength $totals] != 2} {
        lappend problems "wells on [llength $totals] nodes"
    } elseif {![near [lindex $totals 0] [lindex $totals 1]]} {
        lappend problems "unequal totals [dict keys $areas]: $totals"
    }
    return $problems
}

test dtmos-wells-cell {well areas and perimeters of the test cell as painted} -body {
    fresh
    well_problems [snerra::dtmos nfet_01v8 10 1 3 24 -rows 2]
} -result {}

test dtmos-wells-lvt {well areas and perimeters of a small lvt array as painted} -body {
    fresh
    well_problems [snerra::dtmos nfet_01v8_lvt 5 0.5 2 8 -rows 1]
} -result {}

test dtmos-wells-odd-rows {well areas and perimeters of an odd D1 in three rows as painted} -body {
    fresh
    well_problems [snerra::dtmos nfet_01v8 2.5 4 5 24 -rows 3]
} -result {}

test dtmos-wells-order {four wells, D2 X X D2 from the left} -body {
    fresh
    set wells [dict get [snerra::dtmos nfet_01v8 10 1 3 24 -rows 2] wells]
    lmap well [lsort -real -index {3 0} $wells] {dict get $well node}
} -result {D2 X X D2}

# spacing of deep n-wells on different nets
proc box_distance {first second} {
    lassign $first ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {hypot($dx, $dy)}]
}

proc spacing_problems {layout} {
    set wells [dict get $layout wells]
    set problems {}
    foreach first $wells i {1 2 3 4} {
        foreach second [lrange $wells $i end] j [lrange {1 2 3 4} $i end] {
            if {[dict get $first node] eq [dict get $second node]} continue
            set distance [box_distance [dict get $first box] [dict get $second box]]
            if {$distance < 6.3 - 1e-6} {
                lappend problems "wells $i and $j [format %.3f $distance] um apart"
            }
        }
    }
    return $problems
}

test dtmos-spacing-cell {deep n-wells of the test cell} -body {
    fresh
    spacing_problems [snerra::dtmos nfet_01v8 10 1 3 24 -rows 2]
} -result {}

test dtmos-spacing-lvt {deep n-wells of a small lvt array} -body {
    fresh
    spacing_problems [snerra::dtmos nfet_01v8_lvt 5 0.5 2 8 -rows 1]
} -result {}

test dtmos-spacing-odd-rows {deep n-wells of an odd D1 in three rows} -body {
    fresh
    spacing_problems [snerra::dtmos nfet_01v8 2.5 4 5 24 -rows 3]
} -result {}

test dtmos-spacing-wide {deep n-wells of an odd D1 in long units} -body {
    fresh
    spacing_problems [snerra::dtmos nfet_01v8 1 4 3 16 -rows 2]
} -result {}

# centroids of the channels as placed, or of the unit cells; a unit's
# channel lies off the middle of its cell, away from its gate contact, so
# the cells can be centred while the channels are not
proc centroids {layout part} {
    select top cell
    expand
    set sums [dict create XD1 {0 0 0} XD2 {0 0 0}]
    foreach name [dict get $layout devices] {
        set prefix [lindex [split $name _] 0]
        if {![dict exists $sums $prefix]} continue
        select cell $name
        lassign [lmap v [box values] {magic::i2u $v}] x0 y0 x1 y1
        select clear
        if {$part eq "channel"} {
            box ${x0}um ${y0}um ${x1}um ${y1}um
            select area nmos,nmoslvt
            lassign [lmap v [select bbox] {magic::i2u $v}] x0 y0 x1 y1
            select clear
        }
        lassign [dict get $sums $prefix] xsum ysum count
        dict set sums $prefix [list [expr {$xsum + ($x0 + $x1) / 2.0}] \
            [expr {$ysum + ($y0 + $y1) / 2.0}] [incr count]]
    }
    set result {}
    dict for {prefix sum} $sums {
        lassign $sum xsum ysum count
        lappend result [expr {$xsum / $count}] [expr {$ysum / $count}]
    }
    return $result
}

proc centroid_offset {layout {part channel}} {
    lassign [centroids $layout $part] x1 y1 x2 y2
    if {[near [list $x1 $y1] [list $x2 $y2]]} {
        return {}
    }
    return [format "D1 off D2 by %.3f %.3f um" [expr {$x1 - $x2}] [expr {$y1 - $y2}]]
}

test dtmos-centroid-cell {D1 and D2 of the test cell share a centroid} -body {
    fresh
    centroid_offset [snerra::dtmos nfet_01v8 10 1 3 24 -rows 2]
} -result {}

test dtmos-centroid-cell-units {the unit cells of the test cell are centred} -body {
    fresh
    centroid_offset [snerra::dtmos nfet_01v8 10 1 3 24 -rows 2] cell
} -result {}

test dtmos-centroid-even {an even D1 in two rows} -body {
    fresh
    centroid_offset [snerra::dtmos nfet_01v8 10 1 4 24 -rows 2]
} -result {}

test dtmos-centroid-even-rows {an even D1 in three rows} -body {
    fresh
    centroid_offset [snerra::dtmos nfet_01v8 10 1 6 24 -rows 3]
} -result {}

test dtmos-centroid-odd-rows {an odd D1 of 3 in three rows} -body {
    fresh
    centroid_offset [snerra::dtmos nfet_01v8 10 1 3 24 -rows 3]
} -result {}

test dtmos-centroid-odd-five {an odd D1 of 5 in three rows} -body {
    fresh
    centroid_offset [snerra::dtmos nfet_01v8 10 1 5 24 -rows 3]
} -result {}

test dtmos-centroid-one-row {an even D1 in one row} -body {
    fresh
    centroid_offset [snerra::dtmos nfet_01v8_lvt 5 0.5 2 8 -rows 1]
} -result {}

# instances as placed, counted by name
proc placed_counts {} {
    select top cell
    box grow c 1um
    select area
    set uses [lindex [what -list] 2]
    select clear
    set counts [dict create XD1 0 XD2 0 XDX 0]
    foreach use $uses {
        set prefix [lindex [split [lindex $use 0] _] 0]
        if {[dict exists $counts $prefix]} {
            dict incr counts $prefix
        }
    }
    return [dict values $counts]
}

proc returned_counts {layout} {
    lmap prefix {XD1 XD2 XDX} {
        llength [lsearch -all -glob [dict get $layout devices] ${prefix}_*]
    }
}

test dtmos-count-cell {units and dummies of the test cell} -body {
    fresh
    set layout [snerra::dtmos nfet_01v8 2 1 3 24 -rows 2]
    list [returned_counts $layout] [placed_counts]
} -result {{3 24 21} {3 24 21}}

test dtmos-count-least {units and dummies of the least array} -body {
    fresh
    set layout [snerra::dtmos nfet_01v8 2 1 2 2 -rows 1]
    list [returned_counts $layout] [placed_counts]
} -result {{2 2 0} {2 2 0}}

test dtmos-count-equal {units and dummies of a D1 as large as D2} -body {
    fresh
    set layout [snerra::dtmos nfet_01v8 2 1 24 24 -rows 2]
    list [returned_counts $layout] [placed_counts]
} -result {{24 24 0} {24 24 0}}

test dtmos-count-odd-rows {units and dummies of an odd D1 in three rows} -body {
    fresh
    set layout [snerra::dtmos nfet_01v8 2 1 5 24 -rows 3]
    list [returned_counts $layout] [placed_counts]
} -result {{5 24 19} {5 24 19}}

test dtmos-count-wide {units and dummies of 64 units of D2} -body {
    fresh
    set layout [snerra::dtmos nfet_01v8 2 1 2 64 -rows 4]
    list [returned_counts $layout] [placed_counts]
} -result {{2 64 62} {2 64 62}}

# prim_dtmos
test dtmos-cell-terminals {terminal names} -body {
    lsort [dict keys [dict get [test_cell prim_dtmos] terminals]]
} -result {D2 VSS X}

test dtmos-cell-places {terminals inside the bbox} -body {
    terminal_problems [test_cell prim_dtmos]
} -result {}

test dtmos-cell-labels {a label at each terminal} -body {
    missing_labels [test_cell prim_dtmos]
} -result {}

test dtmos-cell-clean {the test cell draws clean} -body {
    test_cell prim_dtmos
    snerra::drc_errors
} -result {}

cleanupTests
