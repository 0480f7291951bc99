# unit size limits
test caparray-w-below {w below the kit's wmin} -body {
    rejected {snerra::caparray 1.99 10 {4 4}}
} -returnCodes error -match regexp -result {^snerra: w is 1\.99 um, below the limit of 2(\.0+)? um$}

test caparray-size-min {w and l at their minimum draw clean} -body {
    clean {snerra::caparray 2 2 {4 4}}
} -result {}

test caparray-w-above {w above the kit's wmax} -body {
    rejected {snerra::caparray 30.01 10 {4 4}}
} -returnCodes error -match regexp -result {^snerra: w is 30\.01 um, above the limit of 30(\.0+)? um$}

test caparray-size-max {w and l at their maximum draw clean} -body {
    clean {snerra::caparray 30 30 {2 2}}
} -result {}

test caparray-l-below {l below the kit's lmin} -body {
    rejected {snerra::caparray 10 1.99 {4 4}}
} -returnCodes error -match regexp -result {^snerra: l is 1\.99 um, below the limit of 2(\.0+)? um$}

test caparray-l-above {l above the kit's lmax} -body {
    rejected {snerra::caparray 10 30.01 {4 4}}
} -returnCodes error -match regexp -result {^snerra: l is 30\.01 um, above the limit of 30(\.0+)? um$}

test caparray-w-text {w not a number} -body {
    rejected {snerra::caparray wide 10 {4 4}}
} -returnCodes error -result {snerra: w must be a number, got 'wide'}

test caparray-l-nan {l is nan} -body {
    rejected {snerra::caparray 10 nan {4 4}}
} -returnCodes error -result {snerra: l must be a number, got 'nan'}

test caparray-w-grid {w off the 0.01 um grid} -body {
    rejected {snerra::caparray 10.005 10 {4 4}}
} -returnCodes error -result {snerra: w is 10.005 um, which is not a multiple of the 0.01 um grid}

test caparray-l-grid {l off the 0.01 um grid} -body {
    rejected {snerra::caparray 10 10.015 {4 4}}
} -returnCodes error -result {snerra: l is 10.015 um, which is not a multiple of the 0.01 um grid}

test caparray-grid-inside {sizes one grid step off round numbers draw clean} -body {
    clean {snerra::caparray 10.01 9.99 {4 4}}
} -result {}

# ratios
test caparray-ratios-empty {empty ratio list} -body {
    rejected {snerra::caparray 10 10 {}}
} -returnCodes error -result {snerra: ratios is empty, it must list the units of each capacitor}

test caparray-ratios-text {a ratio that is not a number} -body {
    rejected {snerra::caparray 10 10 {4 four}}
} -returnCodes error -result {snerra: ratios must be an integer, got 'four'}

test caparray-ratios-fraction {a ratio that is not an integer} -body {
    rejected {snerra::caparray 10 10 {4 2.5}}
} -returnCodes error -result {snerra: ratios must be an integer, got '2.5'}

test caparray-ratios-zero {a ratio of zero} -body {
    rejected {snerra::caparray 10 10 {4 0}}
} -returnCodes error -result {snerra: ratios is 0, outside the limits 1 to 32}

test caparray-ratios-one {a ratio of one draws clean} -body {
    clean {snerra::caparray 5 5 {1}}
} -result {}

test caparray-ratio-above {a ratio above 32} -body {
    rejected {snerra::caparray 2 2 {33 1}}
} -returnCodes error -result {snerra: ratios is 33, outside the limits 1 to 32}

test caparray-ratio-max {two ratios of 32, 64 units in all, draw clean} -body {
    clean {snerra::caparray 2 2 {32 32}}
} -result {}

test caparray-units-above {65 units or more} -body {
    rejected {snerra::caparray 2 2 {32 32 2}}
} -returnCodes error -result {snerra: ratios '32 32 2' has 66 units, above the limit of 64}

test caparray-count-above {nine capacitors} -body {
    rejected {snerra::caparray 2 2 {2 2 2 2 2 2 2 2 2}}
} -returnCodes error -result {snerra: ratios lists 9 capacitors, above the limit of 8}

test caparray-count-max {eight capacitors draw clean} -body {
    clean {snerra::caparray 2 2 {2 2 2 2 2 2 2 1}}
} -result {}

test caparray-odd-two {two odd ratios cannot be centred} -body {
    rejected {snerra::caparray 10 10 {3 3}}
} -returnCodes error -match glob -result {snerra: ratios '3 3' cannot be centred: *at most one ratio may be odd}

test caparray-odd-one {one odd ratio takes the middle unit} -body {
    clean {snerra::caparray 10 10 {3 4}}
} -result {}

# rows
test caparray-rows-divide {a row count that leaves a partial row} -body {
    rejected {snerra::caparray 10 10 {4 4} -rows 3}
} -returnCodes error -result {snerra: -rows 3 does not divide the 8 units into full rows}

test caparray-rows-zero {no rows} -body {
    rejected {snerra::caparray 10 10 {4 4} -rows 0}
} -returnCodes error -result {snerra: -rows is 0, outside the limits 1 to 8}

test caparray-rows-above {more rows than units} -body {
    rejected {snerra::caparray 10 10 {4 4} -rows 16}
} -returnCodes error -result {snerra: -rows is 16, outside the limits 1 to 8}

test caparray-rows-text {rows not an integer} -body {
    rejected {snerra::caparray 10 10 {4 4} -rows two}
} -returnCodes error -result {snerra: -rows must be an integer, got 'two'}

test caparray-rows-one {one row draws clean} -body {
    clean {snerra::caparray 10 10 {4 4} -rows 1}
} -result {}

test caparray-rows-all {one unit for each row draws clean} -body {
    clean {snerra::caparray 10 10 {4 4} -rows 8}
} -result {}

# dummy rings
test caparray-dummies-above {three dummy rings} -body {
    rejected {snerra::caparray 10 10 {4 4} -dummies 3}
} -returnCodes error -result {snerra: -dummies is 3, outside the limits 0 to 2}

test caparray-dummies-negative {a negative count of rings} -body {
    rejected {snerra::caparray 10 10 {4 4} -dummies -1}
} -returnCodes error -result {snerra: -dummies is -1, outside the limits 0 to 2}

test caparray-dummies-text {rings not an integer} -body {
    rejected {snerra::caparray 10 10 {4 4} -dummies one}
} -returnCodes error -result {snerra: -dummies must be an integer, got 'one'}

test caparray-dummies-max {two dummy rings draw clean} -body {
    clean {snerra::caparray 10 10 {4 4} -dummies 2}
} -result {}

test caparray-dummies-none {no dummy ring draws clean} -body {
    clean {snerra::caparray 10 10 {4 4} -dummies 0}
} -result {}

test caparray-dummy-net {a dummy net that is not a net name} -body {
    rejected {snerra::caparray 10 10 {4 4} -dummy 0V}
} -returnCodes error -match glob -result {snerra: -dummy '0V' is not a net name*}

# names
test caparray-names-count {one top net for two ratios} -body {
    rejected {snerra::caparray 10 10 {4 4} -names C1}
} -returnCodes error -result {snerra: -names must name one net for each of the 2 ratios, got 'C1'}

test caparray-names-bad {a top net that is not a net name} -body {
    rejected {snerra::caparray 10 10 {4 4} -names {C1 C-2}}
} -returnCodes error -match glob -result {snerra: -names 'C-2' is not a net name*}

test caparray-names-duplicate {two capacitors on one top net} -body {
    rejected {snerra::caparray 10 10 {4 4} -names {CT CT}}
} -returnCodes error -result {snerra: -names names CT as both top plate 1 and top plate 2, which would join two terminals}

test caparray-names-bottom {a top net that is also a bottom net} -body {
    rejected {snerra::caparray 10 10 {4 4} -names {C1 C2} -bottoms {B1 C1}}
} -returnCodes error -result {snerra: -names names C1 as both top plate and bottom plate, which would join two terminals}

test caparray-names-dummy {a top net that is also the dummy net} -body {
    rejected {snerra::caparray 10 10 {4 4} -names {VSS C2}}
} -returnCodes error -result {snerra: -names names VSS as both top plate and dummy net, which would join two terminals}

test caparray-names-dummy-none {without dummies the dummy net is free} -body {
    clean {snerra::caparray 10 10 {4 4} -names {VSS C2} -dummies 0}
} -result {}

test caparray-bottoms-count {three bottom nets for two ratios} -body {
    rejected {snerra::caparray 10 10 {4 4} -bottoms {B1 B2 B3}}
} -returnCodes error -result {snerra: -bottoms must name one net for each of the 2 ratios, got 'B1 B2 B3'}

test caparray-bottoms-bad {a bottom net that is not a net name} -body {
    rejected {snerra::caparray 10 10 {4 4} -bottoms {B1 {B 2}}}
} -returnCodes error -match glob -result {snerra: -bottoms 'B 2' is not a net name*}

test caparray-bottoms-shared {bottom plates on the dummy net draw clean} -body {
    clean {snerra::caparray 10 10 {4 4} -bottoms {VSS VSS}}
} -result {}

test caparray-bottoms-shared-terminals {bottom plates on the dummy net leave three terminals} -body {
    fresh
    lsort [dict keys [dict get [snerra::caparray 10 10 {4 4} -bottoms {VSS VSS}] terminals]]
} -result {C1 C2 VSS}

test caparray-bottoms-one-net {two bottom plates on one net of their own draw clean} -body {
    clean {snerra::caparray 10 10 {2 2 4} -bottoms {GND GND B3}}
} -result {}

# options
test caparray-options-odd {an option without its value} -body {
    rejected {snerra::caparray 10 10 {4 4} -dummies}
} -returnCodes error -result {snerra: options must be pairs of -name value, got '-dummies'}

test caparray-options-ring {a guard ring is no option of the array} -body {
    rejected {snerra::caparray 10 10 {4 4} -ring 0.5}
} -returnCodes error -match glob -result {snerra: -ring is not an option (known: *}

test caparray-options-kit {a kit that is not loaded} -body {
    rejected {snerra::caparray 10 10 {4 4} -kit nokit}
} -returnCodes error -match glob -result {snerra: kit 'nokit' is not the loaded technology*}

test caparray-options-origin {an origin with one value} -body {
    rejected {snerra::caparray 10 10 {4 4} -origin 5}
} -returnCodes error -result {snerra: -origin must be a list of x and y in um, got '5'}

test caparray-options-origin-text {an origin that is not a number} -body {
    rejected {snerra::caparray 10 10 {4 4} -origin {5 y}}
} -returnCodes error -result {snerra: -origin must be a number, got 'y'}

test caparray-origin-shift {an origin moves the whole array} -body {
    fresh
    set here [dict get [snerra::caparray 10 10 {4 4}] bbox]
    fresh
    set moved [dict get [snerra::caparray 10 10 {4 4} -origin {10.5 -7}] bbox]
    lassign $here x0 y0 x1 y1
    near $moved [list [expr {$x0 + 10.5}] [expr {$y0 - 7}] [expr {$x1 + 10.5}] [expr {$y1 - 7}]] 0.001
} -result 1

# placement
proc grid_problems {ratios rows} {
    set grid [snerra::cap_grid $ratios $rows]
    set columns [llength [lindex $grid 0]]
    set problems {}
    set counts [lrepeat [llength $ratios] 0]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set k [lindex $grid $r $c]
            lset counts $k [expr {[lindex $counts $k] + 1}]
            if {[lindex $grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]] != $k} {
                lappend problems "unit $r $c has no mirror image"
            }
        }
    }
    if {$counts ne $ratios} {
        lappend problems "counts $counts"
    }
    return $problems
}

test caparray-grid-centroid {every capacitor is centred on the grid} -body {
    set problems {}
    foreach {ratios rows} {{4 4} 2 {1 4 4} 3 {1 2} 1 {2 2 2 2} 2 {8 8} 4 {2 6 1} 3
            {32 32} 8 {1 2 2 2 2 2 2 2} 3 {3 4} 1 {4 4} 8} {
        foreach problem [grid_problems $ratios $rows] {
            lappend problems "$ratios: $problem"
        }
    }
    set problems
} -result {}

test caparray-grid-checkerboard {two equal ratios alternate in both directions} -body {
    snerra::cap_grid {8 8} 4
} -result {{0 1 0 1} {1 0 1 0} {0 1 0 1} {1 0 1 0}}

test caparray-grid-middle {the odd ratio takes the middle unit} -body {
    lindex [snerra::cap_grid {4 1 4} 3] 1 1
} -result 1

test caparray-rows-square {rows default to the divisor nearest the square root} -body {
    lmap total {8 9 12 16 7} {snerra::cap_rows $total {}}
} -result {2 3 3 4 1}

test caparray-track-order {top plates lie between their bottom plate and the dummy net} -body {
    list [snerra::cap_track_order {C1 C2} {B1 B2} VSS 1] \
        [snerra::cap_track_order {C1 C2} {VSS VSS} VSS 2] \
        [snerra::cap_track_order {C1 C2 C3} {B1 B2 B3} VSS 0]
} -result {{VSS B1 C1 VSS C2 B2 VSS} {VSS C1 VSS C2 VSS} {B1 C1 C2 B2 B3 C3}}

# prim_caparray
proc metal4_problems {layout} {
    lassign [dict get $layout bbox] x0 y0 x1 y1
    set problems {}
    dict for {net place} [dict get $layout terminals] {
        lassign $place x y layer
        if {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1} {
            lappend problems "$net: $x $y outside the bbox"
        }
        if {$layer ne "metal4"} {
            lappend problems "$net: layer '$layer'"
        }
        box [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
        select area metal4
        if {[llength [lindex [what -list] 0]] == 0} {
            lappend problems "$net: no metal4 under the label"
        }
        select clear
    }
    return $problems
}

test caparray-cell-terminals {terminal names} -body {
    lsort [dict keys [dict get [test_cell prim_caparray] terminals]]
} -result {B1 B2 C1 C2 VSS}

test caparray-cell-bbox {bbox as measured} -body {
    near [dict get [test_cell prim_caparray] bbox] {0 0 118.22 80.34}
} -result 1

test caparray-cell-bbox-paint {the returned bbox is the bbox of the paint} -body {
    set layout [test_cell prim_caparray]
    select top cell
    set measured [lmap v [box values] {magic::i2u $v}]
    select clear
    near $measured [dict get $layout bbox] 0.001
} -result 1

test caparray-cell-places {terminals inside the bbox on metal4} -body {
    metal4_problems [test_cell prim_caparray]
} -result {}

test caparray-cell-labels {a label at each terminal} -body {
    missing_labels [test_cell prim_caparray]
} -result {}

test caparray-cell-grid {four units each in a checkerboard inside one dummy ring} -body {
    dict get [test_cell prim_caparray] grid
} -result {{VSS VSS VSS VSS VSS VSS} {VSS C1 C2 C1 C2 VSS} {VSS C2 C1 C2 C1 VSS} {VSS VSS VSS VSS VSS VSS}}

test caparray-cell-units {one instance for each unit} -body {
    test_cell prim_caparray
    llength [cellname list children [cellname list self]]
} -result 1

test caparray-cell-instances {24 units placed} -body {
    test_cell prim_caparray
    select top cell
    box grow c 1um
    select area
    set count [llength [lindex [what -list] 2]]
    select clear
    set count
} -result 24

test caparray-cell-clean {the test cell draws clean} -body {
    test_cell prim_caparray
    snerra::drc_errors
} -result {}

cleanupTests
