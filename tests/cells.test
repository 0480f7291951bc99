# prim_ccpair
test ccpair-cell-terminals {terminal names} -body {
    lsort [dict keys [dict get [test_cell prim_ccpair] terminals]]
} -result {D1 D2 G1 G2 S}

test ccpair-cell-bbox {bbox as measured} -body {
    near [dict get [test_cell prim_ccpair] bbox] {-0.2 -0.2 73.5 66.07}
} -result 1

test ccpair-cell-places {terminals inside the bbox on metal} -body {
    terminal_problems [test_cell prim_ccpair]
} -result {}

test ccpair-cell-labels {a label at each terminal} -body {
    missing_labels [test_cell prim_ccpair]
} -result {}

test ccpair-cell-label-probe {the label probe sees only the point itself} -body {
    lassign [dict get [test_cell prim_ccpair] terminals D1] x y
    list [expr {"D1" in [labels_at $x $y]}] [expr {"D1" in [labels_at [expr {$x + 0.1}] $y]}]
} -result {1 0}

# prim_mirror
test mirror-cell-terminals {terminal names} -body {
    lsort [dict keys [dict get [test_cell prim_mirror] terminals]]
} -result {D1 D2 D4 G S1 S2 S4 VDD}

test mirror-cell-bbox {bbox as measured} -body {
    near [dict get [test_cell prim_mirror] bbox] {-0.2 -0.2 110.34 44.87}
} -result 1

test mirror-cell-places {terminals inside the bbox on metal} -body {
    terminal_problems [test_cell prim_mirror]
} -result {}

test mirror-cell-labels {a label at each terminal} -body {
    missing_labels [test_cell prim_mirror]
} -result {}

# prim_guardring
test guardring-cell-terminals {terminal names} -body {
    lsort [dict keys [dict get [test_cell prim_guardring] terminals]]
} -result {DN DP GN GP VDD VSS}

test guardring-cell-bbox {bbox as measured} -body {
    near [dict get [test_cell prim_guardring] bbox] {-1.625 -1.7 20.145 8.335}
} -result 1

test guardring-cell-places {terminals inside the bbox on metal} -body {
    terminal_problems [test_cell prim_guardring]
} -result {}

test guardring-cell-labels {a label at each terminal} -body {
    missing_labels [test_cell prim_guardring]
} -result {}

cleanupTests
