# state detector
test state-paint {paint changes the cell state} -body {
    fresh
    set before [cell_state]
    box 0um 0um 1um 1um
    paint metal1
    expr {[cell_state] ne $before}
} -result 1

test state-label {a label alone changes the cell state} -body {
    fresh
    set before [cell_state]
    box 0um 0um 0um 0um
    label X c metal1
    expr {[cell_state] ne $before}
} -result 1

test state-subcell {an instance changes the cell state} -body {
    fresh
    set def [snerra::finger_cell nfet_01v8 1 0.15]
    set before [cell_state]
    snerra::place_finger $def X1 0 0
    expr {[cell_state] ne $before}
} -result 1

test state-guardring {a valid call changes the cell state} -body {
    fresh
    set before [cell_state]
    snerra::guardring p {0 0 2 2} 0.5 VSS
    expr {[cell_state] ne $before}
} -result 1

test state-rejected {rejected reports a failing call that drew} -body {
    rejected {
        box 0um 0um 1um 1um
        paint metal1
        error "snerra: w is bad"
    }
} -returnCodes error -match regexp -result {^edit cell changed}

# ccpair limits
test ccpair-w-below {w below wmin} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 0.419 0.5 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: w .*limit of 0\.42 um}

test ccpair-w-min {w at wmin and l at lmin draw clean} -body {
    clean {snerra::ccpair pfet_01v8_lvt 0.42 0.35 2 AB/BA}
} -result {}

test ccpair-w-above {w above 100} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 100.01 0.5 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: w .*limit of 100(\.0)? um}

test ccpair-w-max {w at 100 draws clean} -body {
    clean {snerra::ccpair pfet_01v8_lvt 100 0.5 2 AB/BA}
} -result {}

test ccpair-l-below {l below lmin} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.349 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: l .*limit of 0\.35 um}

test ccpair-l-above {l above 25} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 25.01 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: l .*limit of 25(\.0)? um}

test ccpair-l-max {l at 25 draws clean without a ring} -body {
    clean {snerra::ccpair pfet_01v8_lvt 1 25 2 AB/BA -ring 0}
} -result {}

test ccpair-nfet-l-below {lmin comes from the device} -body {
    rejected {snerra::ccpair nfet_01v8 1 0.149 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: l .*limit of 0\.15 um}

test ccpair-nfet-l-min {nfet at its own lmin draws clean} -body {
    clean {snerra::ccpair nfet_01v8 1 0.15 2 AB/BA}
} -result {}

# sizes that drew with DRC errors before the gate contact was measured
test ccpair-clean-w0.42-l0.15 {short nfet pair} -body {
    clean {snerra::ccpair nfet_01v8 0.42 0.15 2 ABBA}
} -result {}

test ccpair-clean-w0.42-l0.3 {nfet pair just below the gate contact width} -body {
    clean {snerra::ccpair nfet_01v8 0.42 0.3 2 ABBA}
} -result {}

test ccpair-clean-w2-l0.35 {wider nfet pair} -body {
    clean {snerra::ccpair nfet_01v8 2 0.35 2 ABBA}
} -result {}

test mirror-clean-w0.6-l0.15 {short nfet mirror} -body {
    clean {snerra::mirror nfet_01v8 0.6 0.15 {1 1} 1 -body VSS}
} -result {}

test ccpair-device {unknown device} -body {
    rejected {snerra::ccpair nfet_99v9 1 0.5 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: device 'nfet_99v9'}

test ccpair-w-abc {non-numeric w} -body {
    rejected {snerra::ccpair pfet_01v8_lvt abc 0.5 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: w must be a number, got 'abc'}

test ccpair-w-1e {w with a bare exponent} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1e 0.5 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: w must be a number, got '1e'}

test ccpair-w-empty {empty w} -body {
    rejected {snerra::ccpair pfet_01v8_lvt {} 0.5 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: w must be a number, got ''}

test ccpair-w-nan {nan is not a width} -body {
    rejected {snerra::ccpair pfet_01v8_lvt nan 0.5 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: w }

test ccpair-l-abc {non-numeric l} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 abc 2 AB/BA}
} -returnCodes error -match regexp -result {^snerra: l must be a number, got 'abc'}

test ccpair-fingers-fraction {non-integer finger count} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2.5 AB/BA}
} -returnCodes error -match regexp -result {^snerra: fingers must be an integer, got '2\.5'}

test ccpair-fingers-split {fingers that do not divide among the units} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 3 AB/BA}
} -returnCodes error -match regexp -result {^snerra: fingers 3 does not divide}

test ccpair-kit {unknown kit} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AB/BA -kit nokit}
} -returnCodes error -match regexp -result {^snerra: kit 'nokit'}

test ccpair-ring-below {ring width below 0.41} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AB/BA -ring 0.409}
} -returnCodes error -match regexp -result {^snerra: -ring .*limit of 0\.41 um}

test ccpair-ring-min {ring width 0.41 draws clean} -body {
    clean {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AB/BA -ring 0.41}
} -result {}

test ccpair-ring-nan {nan ring width} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AB/BA -ring nan}
} -returnCodes error -match regexp -result {^snerra: -ring }

# ccpair patterns
test ccpair-pattern-aabb {centroids differ in one row} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AABB}
} -returnCodes error -match regexp -result {^snerra: pattern 'AABB' cannot be centred}

test ccpair-pattern-abab {centroids differ over two rows} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 4 ABAB/ABAB}
} -returnCodes error -match regexp -result {^snerra: pattern 'ABAB/ABAB' cannot be centred}

test ccpair-pattern-aab {unequal counts} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AAB}
} -returnCodes error -match regexp -result {^snerra: pattern 'AAB' cannot be centred}

test ccpair-pattern-rows {rows of unequal length} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 3 ABBA/BA}
} -returnCodes error -match regexp -result {^snerra: pattern 'ABBA/BA' cannot be centred}

test ccpair-pattern-axb {letter other than A and B} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AXB}
} -returnCodes error -match regexp -result {^snerra: pattern 'AXB'}

test ccpair-pattern-empty {empty pattern} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 {}}
} -returnCodes error -match regexp -result {^snerra: pattern }

# ccpair options
test ccpair-options-odd {odd options list} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AB/BA -ring}
} -returnCodes error -match regexp -result {^snerra: options must be pairs}

test ccpair-options-unknown {unknown option} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AB/BA -colour red}
} -returnCodes error -match regexp -result {^snerra: -colour is not an option}

test ccpair-origin {origin with three numbers} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AB/BA -origin {0 0 0}}
} -returnCodes error -match regexp -result {^snerra: -origin must be}

test ccpair-names {four names for five nets} -body {
    rejected {snerra::ccpair pfet_01v8_lvt 1 0.5 2 AB/BA -names {G1 G2 D1 D2}}
} -returnCodes error -match regexp -result {^snerra: -names must}

test ccpair-names-drains {both drains on one net} -body {
    rejected {snerra::ccpair nfet_01v8 1 0.5 2 AB/BA -names {G1 G2 D1 D1 S}}
} -returnCodes error -match regexp -result {^snerra: -names names D1 as both drain A and drain B}

test ccpair-names-drain-source {a drain on the source net} -body {
    rejected {snerra::ccpair nfet_01v8 1 0.5 2 AB/BA -names {G1 G2 D1 S S}}
} -returnCodes error -match regexp -result {^snerra: -names names S as both drain B and source}

test ccpair-names-gates {a shared gate draws clean} -body {
    clean {snerra::ccpair nfet_01v8 1 0.5 2 AB/BA -names {G G D1 D2 S}}
} -result {}

test ccpair-names-diode {a gate on its own drain draws clean} -body {
    clean {snerra::ccpair nfet_01v8 1 0.5 2 AB/BA -names {D1 G2 D1 D2 S}}
} -result {}

# mirror limits
test mirror-w-below {w below wmin} -body {
    rejected {snerra::mirror pfet_01v8_lvt 0.419 0.5 {1 1} 0}
} -returnCodes error -match regexp -result {^snerra: w .*limit of 0\.42 um}

test mirror-w-min {w at wmin and l at lmin draw clean} -body {
    clean {snerra::mirror pfet_01v8_lvt 0.42 0.35 {1 1} 0}
} -result {}

test mirror-w-above {w above 100} -body {
    rejected {snerra::mirror pfet_01v8_lvt 100.01 0.5 {1 1} 0}
} -returnCodes error -match regexp -result {^snerra: w .*limit of 100(\.0)? um}

test mirror-l-below {l below lmin} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.349 {1 1} 0}
} -returnCodes error -match regexp -result {^snerra: l .*limit of 0\.35 um}

test mirror-l-max {l at 25 draws clean} -body {
    clean {snerra::mirror pfet_01v8_lvt 1 25 {1 1} 0}
} -result {}

test mirror-l-above {l above 25} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 25.01 {1 1} 0}
} -returnCodes error -match regexp -result {^snerra: l .*limit of 25(\.0)? um}

test mirror-device {unknown device} -body {
    rejected {snerra::mirror nfet_99v9 1 0.5 {1 1} 0}
} -returnCodes error -match regexp -result {^snerra: device 'nfet_99v9'}

test mirror-w-abc {non-numeric w} -body {
    rejected {snerra::mirror pfet_01v8_lvt abc 0.5 {1 1} 0}
} -returnCodes error -match regexp -result {^snerra: w must be a number, got 'abc'}

test mirror-w-1e {w with a bare exponent} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1e 0.5 {1 1} 0}
} -returnCodes error -match regexp -result {^snerra: w must be a number, got '1e'}

test mirror-w-empty {empty w} -body {
    rejected {snerra::mirror pfet_01v8_lvt {} 0.5 {1 1} 0}
} -returnCodes error -match regexp -result {^snerra: w must be a number, got ''}

test mirror-fingers-fraction {non-integer finger count} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1} 0 -fingers 1.5}
} -returnCodes error -match regexp -result {^snerra: -fingers must be an integer, got '1\.5'}

test mirror-ratio-fraction {non-integer ratio} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1.5} 0}
} -returnCodes error -match regexp -result {^snerra: ratios must be an integer, got '1\.5'}

test mirror-ratios-odd {two odd finger counts} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1 4} 0 -fingers 1}
} -returnCodes error -match regexp -result {^snerra: ratios cannot be centred}

test mirror-ratios-empty {no ratios} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {} 0}
} -returnCodes error -match regexp -result {^snerra: ratios must list}

test mirror-rows {rows that do not share the fingers} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 2} 0 -fingers 1 -rows 2}
} -returnCodes error -match regexp -result {^snerra: -rows 2 cannot share 3 fingers}

test mirror-kit {unknown kit} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1} 0 -kit nokit}
} -returnCodes error -match regexp -result {^snerra: kit 'nokit'}

test mirror-ring-below {ring width below 0.41} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1} 0 -ring 0.409}
} -returnCodes error -match regexp -result {^snerra: -ring .*limit of 0\.41 um}

test mirror-ring-min {ring width 0.41 draws clean} -body {
    clean {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1} 0 -ring 0.41}
} -result {}

test mirror-options-odd {odd options list} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1} 0 -rows}
} -returnCodes error -match regexp -result {^snerra: options must be pairs}

test mirror-options-unknown {unknown option} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1} 0 -colour red}
} -returnCodes error -match regexp -result {^snerra: -colour is not an option}

test mirror-drains {one drain for two outputs} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1} 0 -drains D1}
} -returnCodes error -match regexp -result {^snerra: -drains and -sources}

test mirror-drains-twice {two outputs on one drain net} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1} 0 -drains {D1 D1}}
} -returnCodes error -match regexp -result {^snerra: -drains names D1 as both drain of output 1 and drain of output 2}

test mirror-drain-source {an output drain on its source net} -body {
    rejected {snerra::mirror pfet_01v8_lvt 1 0.5 {1 1} 0 -drains {D1 S}}
} -returnCodes error -match regexp -result {^snerra: -sources names S as both drain and source}

test mirror-diode {an output drain on the gate draws clean} -body {
    clean {snerra::mirror nfet_01v8 1 0.5 {1 1} 0 -drains {G D2}}
} -result {}

test mirror-body-nfet {an nfet mirror has its body on VSS by default} -body {
    fresh
    lsort [dict keys [dict get [snerra::mirror nfet_01v8 1 0.5 {1 1} 0] terminals]]
} -result {D1 D2 G S VSS}

test mirror-body-pfet {a pfet mirror has its body on VDD by default} -body {
    fresh
    lsort [dict keys [dict get [snerra::mirror pfet_01v8 1 0.5 {1 1} 0] terminals]]
} -result {D1 D2 G S VDD}

# guardring limits
test guardring-width-below {ring width below 0.41} -body {
    rejected {snerra::guardring p {0 0 2 2} 0.409 VSS}
} -returnCodes error -match regexp -result {^snerra: width .*limit of 0\.41 um}

test guardring-width-min {ring width 0.41 draws clean} -body {
    clean {snerra::guardring p {0 0 2 2} 0.41 VSS}
} -result {}

test guardring-width-above {ring width above 10} -body {
    rejected {snerra::guardring n {0 0 2 2} 10.01 VDD}
} -returnCodes error -match regexp -result {^snerra: width .*limit of 10(\.0)? um}

test guardring-box-small {box below 1 um on a side} -body {
    rejected {snerra::guardring p {0 0 0.999 2} 0.5 VSS}
} -returnCodes error -match regexp -result {^snerra: box .*limit of 1 um}

test guardring-box-min {box of 1 um draws clean} -body {
    clean {snerra::guardring n {0 0 1 1} 0.5 VDD}
} -result {}

test guardring-box-offset {box of 1 um away from the origin draws clean} -body {
    clean {snerra::guardring p {1.3 0 2.3 1} 0.5 VSS}
} -result {}

test guardring-box-three {box with three numbers} -body {
    rejected {snerra::guardring p {0 0 2} 0.5 VSS}
} -returnCodes error -match regexp -result {^snerra: box must be}

test guardring-box-abc {non-numeric box} -body {
    rejected {snerra::guardring p {0 0 abc 2} 0.5 VSS}
} -returnCodes error -match regexp -result {^snerra: box must be a number, got 'abc'}

test guardring-width-abc {non-numeric width} -body {
    rejected {snerra::guardring p {0 0 2 2} abc VSS}
} -returnCodes error -match regexp -result {^snerra: width must be a number, got 'abc'}

test guardring-width-1e {width with a bare exponent} -body {
    rejected {snerra::guardring p {0 0 2 2} 1e VSS}
} -returnCodes error -match regexp -result {^snerra: width must be a number, got '1e'}

test guardring-width-empty {empty width} -body {
    rejected {snerra::guardring p {0 0 2 2} {} VSS}
} -returnCodes error -match regexp -result {^snerra: width must be a number, got ''}

test guardring-kind {unknown ring kind} -body {
    rejected {snerra::guardring x {0 0 2 2} 0.5 VSS}
} -returnCodes error -match regexp -result {^snerra: kind must be p or n, got 'x'}

test guardring-net {bad net name} -body {
    rejected {snerra::guardring p {0 0 2 2} 0.5 1VSS}
} -returnCodes error -match regexp -result {^snerra: net '1VSS'}

test guardring-kit {unknown kit} -body {
    rejected {snerra::guardring p {0 0 2 2} 0.5 VSS -kit nokit}
} -returnCodes error -match regexp -result {^snerra: kit 'nokit'}

test guardring-options-odd {odd options list} -body {
    rejected {snerra::guardring p {0 0 2 2} 0.5 VSS -kit}
} -returnCodes error -match regexp -result {^snerra: options must be pairs}

test guardring-options-unknown {unknown option} -body {
    rejected {snerra::guardring p {0 0 2 2} 0.5 VSS -colour red}
} -returnCodes error -match regexp -result {^snerra: -colour is not an option}

# centroid order
test centroid-228 {point-symmetric with exact counts} -body {
    set order [snerra::centroid_order {2 2 8}]
    list [symmetric $order] [tally $order]
} -result {1 {0 2 1 2 2 8}}

test centroid-28 {small count first} -body {
    set order [snerra::centroid_order {2 8}]
    list [symmetric $order] [tally $order]
} -result {1 {0 2 1 8}}

test centroid-82 {large count first} -body {
    set order [snerra::centroid_order {8 2}]
    list [symmetric $order] [tally $order]
} -result {1 {0 8 1 2}}

test centroid-11 {two odd counts} -body {
    snerra::centroid_order {1 1}
} -returnCodes error -match regexp -result {^snerra: ratios cannot be centred}

test centroid-12 {odd total puts the odd output in the middle} -body {
    set order [snerra::centroid_order {1 2}]
    list [symmetric $order] [lindex $order [expr {[llength $order] / 2}]] [tally $order]
} -result {1 0 {0 1 1 2}}

# finger geometry
test finger-geometry-short {the gate contact of a short finger lies above its diffusion} -body {
    fresh
    set g [snerra::finger_geometry [snerra::finger_cell nfet_01v8 0.42 0.15]]
    lassign [dict get $g diff] dx0 dy0 dx1 dy1
    lassign [dict get $g gate] gx0 gy0 gx1 gy1
    lassign [dict get $g left] lx0 ly0 lx1 ly1
    lassign [dict get $g right] rx0 ry0 rx1 ry1
    list [expr {$gy0 >= $dy1}] [expr {$lx1 < 0 && $rx0 > 0}] \
        [near [list $ly0 $ly1 $ry0 $ry1] [list $dy0 $dy1 $dy0 $dy1]] [near [expr {$dy1 - $dy0}] 0.42]
} -result {1 1 1 1}

test finger-geometry-cell {measuring a finger leaves the edit cell as it was} -body {
    set cell [fresh]
    snerra::paint_box metal1 0 0 1 1
    set before [cell_state]
    snerra::finger_defs [list [list {nfet_01v8 1 0.5 G S D X1}]]
    expr {[cellname list self] eq $cell && [cell_state] eq $before}
} -result 1

# tap columns, on rows of one finger size with a given diffusion width
proc tap_row {count width left right} {
    set fingers [dict create {nfet_01v8 1 1} [dict create geometry \
        [dict create diff [list 0 0 $width 1]]]]
    set row [lrepeat $count {nfet_01v8 1 1 G S D X}]
    snerra::tap_positions $row $fingers $left $right
}

test taps-short {a short row needs no column} -body {
    tap_row 4 1.58 1.5 1.5
} -result {}

test taps-long {a long row gets one column in the middle} -body {
    tap_row 20 2 1.5 1.5
} -result {10}

test taps-wide-right {a far right end adds end columns} -body {
    tap_row 20 2 1.5 8
} -result {0 10 20}

test taps-wide-left {a far left end adds the same end columns} -body {
    tap_row 20 2 8 1.5
} -result {0 10 20}

test taps-symmetric {columns of a long row are point-symmetric} -body {
    set taps [tap_row 40 3 1.5 1.5]
    list [expr {[llength $taps] > 1}] [lreverse [lmap index $taps {expr {40 - $index}}]]
} -result [list 1 [tap_row 40 3 1.5 1.5]]

test taps-reach-within {one finger within reach of the columns on both sides} -body {
    tap_row 1 26.5 1.5 1.5
} -result {0 1}

test taps-reach-past {one finger past the reach of its columns} -body {
    tap_row 1 26.7 1.5 1.5
} -returnCodes error -match regexp -result {^snerra: l leaves a finger of 26\.70 um}

test strapped-nets {nets with tracks in two rows or both above and below one} -body {
    snerra::strapped_nets {
        {{nfet_01v8 1 1 G S D1 X1} {nfet_01v8 1 1 B B B X2}}
        {{nfet_01v8 1 1 G S D2 X3} {nfet_01v8 1 1 D2 S D2 X4}}
    } B
} -result {D2 G S}

cleanupTests
