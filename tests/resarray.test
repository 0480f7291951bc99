# resistor type and width
test resarray-type {unknown resistor type} -body {
    rejected {snerra::resarray generic_po 0.69 5 AB 1}
} -returnCodes error -match regexp -result {^snerra: type 'generic_po' is not one of}

test resarray-w-between {a width between the kit's widths} -body {
    rejected {snerra::resarray high_po 0.5 5 AB 1}
} -returnCodes error -match regexp -result {^snerra: w is 0\.5 um, not one of the kit's widths for high_po \(0\.35, 0\.69}

test resarray-w-just-below {a width just below 0.69} -body {
    rejected {snerra::resarray high_po 0.689 5 AB 1}
} -returnCodes error -match regexp -result {^snerra: w is 0\.689 um, not one of}

test resarray-w-just-above {a width just above 5.73} -body {
    rejected {snerra::resarray xhigh_po 5.731 5 AB 1}
} -returnCodes error -match regexp -result {^snerra: w is 5\.731 um, not one of the kit's widths for xhigh_po}

test resarray-w-abc {non-numeric width} -body {
    rejected {snerra::resarray high_po abc 5 AB 1}
} -returnCodes error -match regexp -result {^snerra: w must be a number, got 'abc'}

test resarray-w-nan {nan is not a width} -body {
    rejected {snerra::resarray high_po nan 5 AB 1}
} -returnCodes error -match regexp -result {^snerra: w }

test resarray-w-spelled {a width written another way draws clean} -body {
    clean {snerra::resarray high_po 0.690 5 AB 1}
} -result {}

# unit length
test resarray-length-below {length below 0.51} -body {
    rejected {snerra::resarray high_po 0.35 0.5 AB 1}
} -returnCodes error -match regexp -result {^snerra: length is 0\.5 um, below the limit of 0\.51 um}

test resarray-length-min {length 0.51 draws clean} -body {
    clean {snerra::resarray high_po 0.35 0.51 AB 1}
} -result {}

test resarray-length-min-xhigh {length 0.51 of xhigh_po draws clean} -body {
    clean {snerra::resarray xhigh_po 5.73 0.51 AB 1}
} -result {}

test resarray-length-above {length above 100} -body {
    rejected {snerra::resarray high_po 0.35 100.01 AB 1}
} -returnCodes error -match regexp -result {^snerra: length is 100\.01 um, above the limit of 100(\.0)? um}

test resarray-length-max {length 100 draws clean} -body {
    clean {snerra::resarray high_po 0.35 100 AB 1}
} -result {}

test resarray-length-grid {length off the 0.01 um grid} -body {
    rejected {snerra::resarray high_po 0.35 5.005 AB 1}
} -returnCodes error -match regexp -result {^snerra: length is 5\.005 um, off the 0\.01 um grid}

test resarray-length-abc {non-numeric length} -body {
    rejected {snerra::resarray high_po 0.35 abc AB 1}
} -returnCodes error -match regexp -result {^snerra: length must be a number, got 'abc'}

# dummies
test resarray-dummies-above {nine dummies at each end} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 9}
} -returnCodes error -match regexp -result {^snerra: dummies is 9, outside the limits 0 to 8}

test resarray-dummies-max {eight dummies at each end draw clean} -body {
    clean {snerra::resarray high_po 0.35 5 AB 8}
} -result {}

test resarray-dummies-below {a negative count of dummies} -body {
    rejected {snerra::resarray high_po 0.35 5 AB -1}
} -returnCodes error -match regexp -result {^snerra: dummies is -1, outside the limits 0 to 8}

test resarray-dummies-none {no dummies draw clean} -body {
    clean {snerra::resarray high_po 0.35 5 AB 0}
} -result {}

test resarray-dummies-fraction {a fraction of a dummy} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1.5}
} -returnCodes error -match regexp -result {^snerra: dummies must be an integer, got '1\.5'}

# pattern
test resarray-pattern-empty {empty pattern} -body {
    rejected {snerra::resarray high_po 0.35 5 {} 1}
} -returnCodes error -match regexp -result {^snerra: pattern is empty, it must name at least one group}

test resarray-pattern-blank {a pattern of spaces names no group} -body {
    rejected {snerra::resarray high_po 0.35 5 {   } 1}
} -returnCodes error -match regexp -result {^snerra: pattern is empty}

test resarray-pattern-lower {lower case letters} -body {
    rejected {snerra::resarray high_po 0.35 5 abba 1}
} -returnCodes error -match regexp -result {^snerra: pattern 'abba' must hold only the letters A to Z}

test resarray-pattern-digit {a digit in the pattern} -body {
    rejected {snerra::resarray high_po 0.35 5 AB1 1}
} -returnCodes error -match regexp -result {^snerra: pattern 'AB1' must hold only}

test resarray-pattern-spaces {spaces between letters draw clean} -body {
    clean {snerra::resarray high_po 0.35 5 {AB BA} 1}
} -result {}

test resarray-pattern-long {257 units} -body {
    rejected {snerra::resarray high_po 0.35 0.51 [string repeat A 257] 0}
} -returnCodes error -match regexp -result {^snerra: pattern holds 257 units, above the limit of 256}

test resarray-pattern-max {256 units in two groups draw clean} -body {
    clean {snerra::resarray high_po 0.35 0.51 [string repeat AB 128] 0 -connect {B parallel}}
} -result {}

test resarray-pattern-unnamed {a letter that -names leaves out} -body {
    rejected {snerra::resarray high_po 0.35 5 ABC 1 -names {A {AP AM} B {BP BM}}}
} -returnCodes error -match regexp -result {^snerra: pattern 'ABC' holds the letter C, which -names does not name}

# names
test resarray-names-odd {odd -names list} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -names {A {AP AM} B}}
} -returnCodes error -match regexp -result {^snerra: -names must pair each letter with two terminal names}

test resarray-names-one {one terminal name for a group} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -names {A AP B {BP BM}}}
} -returnCodes error -match regexp -result {^snerra: -names must give group A two terminal names, got 'AP'}

test resarray-names-absent {a named group that the pattern does not hold} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -names {A {AP AM} B {BP BM} C {CP CM}}}
} -returnCodes error -match regexp -result {^snerra: -names names group 'C', which the pattern 'AB' does not hold}

test resarray-names-net {a terminal name that is no net name} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -names {A {AP 1M} B {BP BM}}}
} -returnCodes error -match regexp -result {^snerra: -names '1M' is not a net name}

test resarray-names-shared {two groups on one terminal} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -names {A {AP X} B {X BM}}}
} -returnCodes error -match regexp -result {^snerra: -names names X as both end M of A and end P of B}

test resarray-names-ends {both ends of a group on one net} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -names {A {X X} B {BP BM}}}
} -returnCodes error -match regexp -result {^snerra: -names names X as both end P of A and end M of A}

test resarray-names-dummy {a terminal on the dummy net} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -names {A {AP VSS} B {BP BM}}}
} -returnCodes error -match regexp -result {^snerra: -names names VSS as both dummy and end M of A}

# connection
test resarray-connect-mode {a connection that is neither series nor parallel} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -connect {A shunt}}
} -returnCodes error -match regexp -result {^snerra: -connect mode 'shunt' of group A must be series or parallel}

test resarray-connect-odd {odd -connect list} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -connect {A}}
} -returnCodes error -match regexp -result {^snerra: -connect must pair each letter with series or parallel}

test resarray-connect-absent {a connected group that the pattern does not hold} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -connect {C parallel}}
} -returnCodes error -match regexp -result {^snerra: -connect names group 'C', which the pattern 'AB' does not hold}

test resarray-dummy-net {a dummy net that is no net name} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -dummy 0}
} -returnCodes error -match regexp -result {^snerra: -dummy '0' is not a net name}

# options
test resarray-options-odd {odd options list} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -ring}
} -returnCodes error -match regexp -result {^snerra: options must be pairs}

test resarray-options-unknown {unknown option} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -fingers 2}
} -returnCodes error -match regexp -result {^snerra: -fingers is not an option}

test resarray-kit {unknown kit} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -kit nokit}
} -returnCodes error -match regexp -result {^snerra: kit 'nokit'}

test resarray-origin {origin with three numbers} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -origin {0 0 0}}
} -returnCodes error -match regexp -result {^snerra: -origin must be}

test resarray-ring-below {ring width below 0.41} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -ring 0.409}
} -returnCodes error -match regexp -result {^snerra: -ring .*limit of 0\.41 um}

test resarray-ring-min {ring width 0.41 draws clean} -body {
    clean {snerra::resarray high_po 0.35 5 AB 1 -ring 0.41}
} -result {}

test resarray-ring-above {ring width above 10} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -ring 10.01}
} -returnCodes error -match regexp -result {^snerra: -ring .*limit of 10(\.0)? um}

test resarray-ring-max {ring width 10 draws clean} -body {
    clean {snerra::resarray high_po 0.35 5 AB 1 -ring 10}
} -result {}

test resarray-ring-none {tap columns in place of a ring draw clean} -body {
    clean {snerra::resarray high_po 0.35 5 AB 2 -ring 0}
} -result {}

test resarray-ring-nan {nan ring width} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -ring nan}
} -returnCodes error -match regexp -result {^snerra: -ring }

test resarray-group {a group name that is no name} -body {
    rejected {snerra::resarray high_po 0.35 5 AB 1 -group 9res}
} -returnCodes error -match regexp -result {^snerra: -group must be a letter}

# spans of a group's links
test resarray-spans-one {one unit in series} -body {
    snerra::res_spans {mode series positions 4}
} -result {bottom {{start 4}} top {{4 end}}}

test resarray-spans-two {two units in series end on the bottom} -body {
    snerra::res_spans {mode series positions {1 4}}
} -result {bottom {{start 1} {4 end}} top {{1 4}}}

test resarray-spans-three {three units in series alternate} -body {
    snerra::res_spans {mode series positions {0 3 5}}
} -result {bottom {{start 0} {3 5}} top {{0 3} {5 end}}}

test resarray-spans-parallel {parallel units share a span on each side} -body {
    snerra::res_spans {mode parallel positions {0 3 5}}
} -result {bottom {{start 5}} top {{0 end}}}

# drawn arrays
test resarray-default-names {each group gets P and M ends by default} -body {
    fresh
    lsort [dict keys [dict get [snerra::resarray high_po 0.35 5 ABBA 1] terminals]]
} -result {AM AP BM BP VSS}

test resarray-devices {dummies first and last in the device list} -body {
    fresh
    dict get [snerra::resarray high_po 0.35 5 ABBA 1] devices
} -result {XDUM1 XA1 XB1 XB2 XA2 XDUM2}

test resarray-dummy-terminal {the dummy net is the ring's terminal} -body {
    fresh
    set layout [snerra::resarray high_po 0.35 5 AB 1 -dummy GND -origin {10 20}]
    lassign [dict get $layout terminals GND] x y layer
    list $x $layer [missing_labels $layout]
} -result {10.03 metal1 {}}

test resarray-origin-move {the array moves with its origin} -body {
    fresh
    set here [dict get [snerra::resarray high_po 0.35 5 AB 1] bbox]
    fresh
    set there [dict get [snerra::resarray high_po 0.35 5 AB 1 -origin {10 -5}] bbox]
    near $there [lmap a $here b {10 -5 10 -5} {expr {$a + $b}}]
} -result 1

test resarray-tag {the row and its routing are tagged for a p+ ring} -body {
    fresh
    set layout [snerra::resarray high_po 0.35 5 AB 1 -group rows]
    set tag [dict get [snerra::ring_tags] [dict get $layout group]]
    lassign $tag kind x0 y0 x1 y1
    lassign [dict get $layout bbox] bx0 by0 bx1 by1
    list [dict get $layout group] $kind [expr {$x0 > $bx0 && $y0 > $by0 && $x1 < $bx1 && $y1 < $by1}]
} -result {rows p 1}

test resarray-tag-second {a second array in one cell gets its own tag} -body {
    fresh
    snerra::resarray high_po 0.35 5 AB 1
    dict get [snerra::resarray high_po 0.35 5 AB 1 -origin {0 40}] group
} -result resarray_2

# prim_resarray
test resarray-cell-terminals {terminal names} -body {
    lsort [dict keys [dict get [test_cell prim_resarray] terminals]]
} -result {R0M R0P R1M R1P R2M R2P R3M R3P VSS}

test resarray-cell-bbox {bbox as measured} -body {
    near [dict get [test_cell prim_resarray] bbox] {-0.125 -0.125 125.325 53.185}
} -result 1

test resarray-cell-places {terminals inside the bbox on metal} -body {
    terminal_problems [test_cell prim_resarray]
} -result {}

test resarray-cell-labels {a label at each terminal} -body {
    missing_labels [test_cell prim_resarray]
} -result {}

test resarray-cell-units {units of each group and dummies} -body {
    set counts [dict create]
    foreach name [dict get [test_cell prim_resarray] devices] {
        dict incr counts [regsub {[0-9]+$} $name ""]
    }
    lsort -stride 2 $counts
} -result {XA 10 XB 41 XC 41 XD 10 XDUM 2}

test resarray-cell-drc {no DRC error} -body {
    test_cell prim_resarray
    snerra::drc_errors
} -result {}

cleanupTests
