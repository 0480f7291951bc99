set crossings_cases [file join $root tests cases crossings]

proc crossings_run {args} {
    check_run crossings {*}$args
}

proc crossings_case {name} {
    return [crossings_run [file join $::crossings_cases $name.txt]]
}

# sweeps that pass, expected figures derived in tests/cases/crossings/README.md
test crossings-one {one crossing from + to -} -body {
    crossings_case one
} -result {0 {{temp 27 crossings 1 operating_ua 0.7875 separation_mv 3.75} {crossings_min = 1} {crossings_max = 1} {separation_mv = 3.7500}} {}}

test crossings-two {a second crossing from - to + near 18 nA} -body {
    crossings_case two
} -result {0 {{temp 27 crossings 2 operating_ua 0.7872 separation_mv 2.4} {crossings_min = 2} {crossings_max = 2} {separation_mv = 2.4000}} {}}

test crossings-none {always positive, no operating current} -body {
    crossings_case none
} -result {0 {{temp 27 crossings 0 operating_ua none separation_mv 0.2999} {crossings_min = 0} {crossings_max = 0} {separation_mv = 0.2999}} {}}

test crossings-touch {one point exactly 0 between positive points} -body {
    crossings_case touch
} -result {0 {{temp 27 crossings 2 operating_ua 0.7875 separation_mv 0} {crossings_min = 2} {crossings_max = 2} {separation_mv = 0.0000}} {}}

test crossings-plateau {within 1 uV of zero from 2 to 50 nA} -body {
    crossings_case plateau
} -result {0 {{temp 27 crossings 2 operating_ua 0.7875 separation_mv -0.0008} {crossings_min = 2} {crossings_max = 2} {separation_mv = -0.0008}} {}}

test crossings-floor-below {sign change at 9 pA, below the floor} -body {
    crossings_case floor_below
} -result {0 {{temp 27 crossings 1 operating_ua 0.7875 separation_mv 3.75} {crossings_min = 1} {crossings_max = 1} {separation_mv = 3.7500}} {}}

test crossings-floor-above {sign change after 11 pA, above the floor} -body {
    crossings_case floor_above
} -result {0 {{temp 27 crossings 2 operating_ua 0.7875 separation_mv 3.75} {crossings_min = 2} {crossings_max = 2} {separation_mv = 3.7500}} {}}

test crossings-band-inside {-99.9 uV at 100 nA, inside the zero band} -body {
    crossings_case band_inside
} -result {0 {{temp 27 crossings 2 operating_ua 0.7875 separation_mv -0.0999} {crossings_min = 2} {crossings_max = 2} {separation_mv = -0.0999}} {}}

test crossings-operating-in-band {operating crossing through two points inside the band} -body {
    crossings_case operating_in_band
} -result {0 {{temp 27 crossings 1 operating_ua 0.8 separation_mv 3.75} {crossings_min = 1} {crossings_max = 1} {separation_mv = 3.7500}} {}}

test crossings-band-outside {-100.1 uV at 100 nA, outside the zero band} -body {
    crossings_case band_outside
} -result {0 {{temp 27 crossings 3 operating_ua 0.7875 separation_mv -0.1001} {crossings_min = 3} {crossings_max = 3} {separation_mv = -0.1001}} {}}

test crossings-leakage {a branch current of -5e-16 A is accepted} -body {
    crossings_case leakage
} -result {0 {{temp 27 crossings 1 operating_ua 0.7875 separation_mv 3.75} {crossings_min = 1} {crossings_max = 1} {separation_mv = 3.7500}} {}}

test crossings-upper-header {header in capitals} -body {
    crossings_case upper_header
} -result {0 {{temp 27 crossings 1 operating_ua 0.7875 separation_mv 3.75} {crossings_min = 1} {crossings_max = 1} {separation_mv = 3.7500}} {}}

# the same figures whatever the order in the file
test crossings-order-rising {one and two crossings, cold block first} -body {
    crossings_case order_rising
} -result {0 {{temp -40 crossings 1 operating_ua 0.7875 separation_mv 3.75} {temp 125 crossings 2 operating_ua 0.7872 separation_mv 2.4} {crossings_min = 1} {crossings_max = 2} {separation_mv = 2.4000}} {}}

test crossings-order-falling {one and two crossings, hot block first} -body {
    crossings_case order_falling
} -result {0 {{temp -40 crossings 1 operating_ua 0.7875 separation_mv 3.75} {temp 125 crossings 2 operating_ua 0.7872 separation_mv 2.4} {crossings_min = 1} {crossings_max = 2} {separation_mv = 2.4000}} {}}

test crossings-descending {rows of two crossings with the current falling} -body {
    crossings_case descending
} -result {0 {{temp 27 crossings 2 operating_ua 0.7872 separation_mv 2.4} {crossings_min = 2} {crossings_max = 2} {separation_mv = 2.4000}} {}}

test crossings-least-rising {least separation in the last block} -body {
    crossings_case least_rising
} -result {0 {{temp 0 crossings 1 operating_ua 0.7875 separation_mv 7.5} {temp 50 crossings 1 operating_ua 0.7875 separation_mv 15} {temp 100 crossings 1 operating_ua 0.7875 separation_mv 3.75} {crossings_min = 1} {crossings_max = 1} {separation_mv = 3.7500}} {}}

test crossings-least-falling {least separation in the first block} -body {
    crossings_case least_falling
} -result {0 {{temp 0 crossings 1 operating_ua 0.7875 separation_mv 7.5} {temp 50 crossings 1 operating_ua 0.7875 separation_mv 15} {temp 100 crossings 1 operating_ua 0.7875 separation_mv 3.75} {crossings_min = 1} {crossings_max = 1} {separation_mv = 3.7500}} {}}

# separation window from 5 to 80 % of the operating current
test crossings-window-inside {low points at 39.4 and 629.9 nA} -body {
    crossings_case window_inside
} -result {0 {{temp 0 crossings 1 operating_ua 0.7875 separation_mv 1} {temp 100 crossings 1 operating_ua 0.7875 separation_mv 2} {crossings_min = 1} {crossings_max = 1} {separation_mv = 1.0000}} {}}

test crossings-window-outside {low points at 39.3 and 630.1 nA} -body {
    crossings_case window_outside
} -result {0 {{temp 0 crossings 1 operating_ua 0.7875 separation_mv 3.75} {temp 100 crossings 1 operating_ua 0.7875 separation_mv 3.75} {crossings_min = 1} {crossings_max = 1} {separation_mv = 3.7500}} {}}

# bench output on the schematic at tt, every tenth row
test crossings-real-healthy {one crossing at -40, 27 and 125 C} -body {
    crossings_case real_healthy
} -result {0 {{temp -40 crossings 1 operating_ua 0.8253 separation_mv 5.983} {temp 27 crossings 1 operating_ua 0.8046 separation_mv 6.25} {temp 125 crossings 1 operating_ua 0.7569 separation_mv 8.657} {crossings_min = 1} {crossings_max = 1} {separation_mv = 5.9826}} {}}

test crossings-real-no-m3 {start-up device removed, a touch at the lowest currents} -body {
    crossings_case real_no_m3
} -result {0 {{temp -40 crossings 2 operating_ua 0.8157 separation_mv 1.404} {temp 27 crossings 2 operating_ua 0.793 separation_mv 1.46} {temp 125 crossings 1 operating_ua 0.7434 separation_mv 4.606} {crossings_min = 1} {crossings_max = 2} {separation_mv = 1.4038}} {}}

# inputs that must fail
test crossings-missing {no such file} -body {
    crossings_case missing
} -match glob -result {1 {} {crossings: */missing.txt: no such file}}

test crossings-empty {a file of no bytes} -body {
    crossings_case empty
} -match glob -result {1 {} {crossings: */empty.txt: no data, the file is empty}}

test crossings-header-only {a header and no rows} -body {
    crossings_case header_only
} -match glob -result {1 {} {crossings: */header_only.txt: the header at line 1 has no rows under it}}

test crossings-truncated {last line cut inside its separation} -body {
    crossings_case truncated
} -match glob -result {1 {} {crossings: */truncated.txt: the last line has no line end, the file was cut short}}

test crossings-garbled {one row overwritten} -body {
    crossings_case garbled
} -match glob -result {1 {} {crossings: */garbled.txt: line 9 is not four numbers: '1.45000000e+00  2.7000%000e+01  2.00000000e-07  1.20x00000e-02'}}

test crossings-short-row {one row without its separation} -body {
    crossings_case short_row
} -match glob -result {1 {} {crossings: */short_row.txt: line 9 is not four numbers: '1.45000000e+00  2.70000000e+01  2.00000000e-07'}}

test crossings-nan {separation nan at 200 nA} -body {
    crossings_case nan
} -match glob -result {1 {} {crossings: */nan.txt: line 9 holds a value that is not finite: '1.45000000e+00  2.70000000e+01  2.00000000e-07 -nan'}}

test crossings-inf {separation inf at 200 nA} -body {
    crossings_case inf
} -match glob -result {1 {} {crossings: */inf.txt: line 9 holds a value that is not finite: '1.45000000e+00  2.70000000e+01  2.00000000e-07 inf'}}

test crossings-wrong-header {difference in place of separation} -body {
    crossings_case wrong_header
} -match glob -result {1 {} {crossings: */wrong_header.txt: line 1 is not the header 'time celsius branch separation': 'time            celsius         branch          difference'}}

test crossings-no-header {rows without a header} -body {
    crossings_case no_header
} -match glob -result {1 {} {crossings: */no_header.txt: line 1 comes before any header 'time celsius branch separation'}}

test crossings-mixed {a row at 25 C in the 27 C block} -body {
    crossings_case mixed
} -match glob -result {1 {} {crossings: */mixed.txt: line 9 is at 25 C, the block under the header at line 1 is at 27 C}}

test crossings-too-few {9 points above the floor} -body {
    crossings_case too_few
} -match glob -result {1 {} {crossings: */too_few.txt: 27 C has 9 points above 1e-11 A, at least 10 are needed}}

test crossings-negative {a branch current of -2e-15 A} -body {
    crossings_case negative
} -match glob -result {1 {} {crossings: */negative.txt: line 2 has a branch current of -2e-15 A, below -1e-15 A}}

test crossings-repeated {27 C in two blocks} -body {
    crossings_case repeated
} -match glob -result {1 {} {crossings: */repeated.txt: line 34 starts a second block at 27 C, the first is under the header at line 1}}

test crossings-empty-window {no point from 5 to 80 % of the operating current} -body {
    crossings_case empty_window
} -match glob -result {1 {} {crossings: */empty_window.txt: 27 C has no point from 3.9375e-08 to 6.3e-07 A to take the separation from}}

test crossings-folder {a folder in place of the file stops the check} -body {
    crossings_run $crossings_cases
} -match glob -result {1 {} {crossings: */crossings: check stopped, *}}

test crossings-usage {exit status 2 without a file} -body {
    crossings_run
} -result {2 {} {usage: tclsh check/crossings.tcl FILE}}

cleanupTests
