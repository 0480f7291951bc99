# the DRC probe that the size sweep relies on
test drc-spacing-at-limit {metal1 0.14 apart is clean} -body {
    clean {
        snerra::paint_box metal1 0 0 1 1
        snerra::paint_box metal1 1.14 0 2 1
    }
} -result {}

test drc-spacing-past-limit {metal1 0.135 apart is an error} -body {
    clean {
        snerra::paint_box metal1 0 0 1 1
        snerra::paint_box metal1 1.135 0 2 1
    }
} -match regexp -result {met1\.2}

test drc-width-at-limit {metal1 0.14 wide is clean} -body {
    clean {snerra::paint_box metal1 0 0 0.14 2}
} -result {}

test drc-width-past-limit {metal1 0.135 wide is an error} -body {
    clean {snerra::paint_box metal1 0 0 0.135 2}
} -match regexp -result {met1\.1}

test drc-subcell {an error inside an instance counts} -body {
    load snerra_drc_child
    snerra::paint_box metal1 0 0 1 1
    snerra::paint_box metal1 1.1 0 2 1
    clean {
        snerra::set_box 5 5 5 5
        getcell snerra_drc_child
    }
} -match regexp -result {met1\.2}

test drc-between-cells {an error between an instance and the parent counts} -body {
    clean {
        set def [snerra::finger_cell nfet_01v8 1 0.5]
        snerra::place_finger $def X1 0 0
        set right [dict get [snerra::finger_geometry $def] right]
        lassign $right x0 y0 x1 y1
        snerra::paint_box metal1 [expr {$x1 + 0.1}] $y0 [expr {$x1 + 1}] $y1
    }
} -match regexp -result {met1\.2}

test drc-style-unknown {an unknown rule style fails} -body {
    fresh
    snerra::drc_errors drc(nokit)
} -returnCodes error -match regexp -result {^drc style drc\(nokit\) is not available}

test drc-lone-finger {a finger's own latch-up errors do not count in place} -body {
    clean {
        snerra::guardring p {-3 -3 3 3} 0.5 VSS
        snerra::place_finger [snerra::finger_cell nfet_01v8 2 1] X1 0 0
    }
} -result {}

test drc-no-tap {a finger with no tap in reach is an error} -body {
    clean {
        snerra::place_finger [snerra::finger_cell nfet_01v8 2 1] X1 0 0
    }
} -match regexp -result {LU\.2}

cleanupTests
