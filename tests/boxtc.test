set boxtc_cases [file join $root tests cases boxtc]

proc boxtc_run {args} {
    check_run boxtc {*}$args
}

proc boxtc_case {name} {
    return [boxtc_run [file join $::boxtc_cases $name.txt]]
}

# sweeps that pass, expected figures derived in tests/cases/boxtc/README.md
test boxtc-parabola {parabola sampled every 5 C, 27 C interpolated} -body {
    boxtc_case parabola
} -result {0 {{tc_ppm = 137.4866} {vref_min_v = 0.5863875} {vref_max_v = 0.5999875} {vref_27_v = 0.5995075} {t_min_c = -40} {t_max_c = 40}} {}}

test boxtc-line {straight line sampled every 1 C, 27 C a sample} -body {
    boxtc_case line
} -result {0 {{tc_ppm = 16.9414} {vref_min_v = 0.5896} {vref_max_v = 0.59125} {vref_27_v = 0.59027} {t_min_c = -40} {t_max_c = 125}} {}}

test boxtc-cold-high {maximum at the cold end, minimum at the hot end} -body {
    boxtc_case cold_high
} -result {0 {{tc_ppm = 71.7314} {vref_min_v = 0.6028225} {vref_max_v = 0.61} {vref_27_v = 0.6064289} {t_min_c = 125} {t_max_c = -40}} {}}

test boxtc-hot-high {the same values against reversed temperatures} -body {
    boxtc_case hot_high
} -result {0 {{tc_ppm = 71.8913} {vref_min_v = 0.6028225} {vref_max_v = 0.61} {vref_27_v = 0.6050804} {t_min_c = -40} {t_max_c = 125}} {}}

test boxtc-interpolated {27 C missing, interpolated between 20 and 30 C} -body {
    boxtc_case interpolated
} -result {0 {{tc_ppm = 30.2677} {vref_min_v = 0.598} {vref_max_v = 0.601} {vref_27_v = 0.6007} {t_min_c = -40} {t_max_c = 30}} {}}

test boxtc-three {three points, the fewest accepted} -body {
    boxtc_case three
} -result {0 {{tc_ppm = 20.2020} {vref_min_v = 0.598} {vref_max_v = 0.6} {vref_27_v = 0.6} {t_min_c = 125} {t_max_c = 27}} {}}

test boxtc-edge {both ends 5e-7 C inside the bounds} -body {
    boxtc_case edge
} -result {0 {{tc_ppm = 137.4866} {vref_min_v = 0.5863875} {vref_max_v = 0.5999875} {vref_27_v = 0.5995075} {t_min_c = -39.9999995} {t_max_c = 40}} {}}

test boxtc-columns {columns after the second are ignored} -body {
    boxtc_case columns
} -result {0 {{tc_ppm = 16.9414} {vref_min_v = 0.5896} {vref_max_v = 0.59125} {vref_27_v = 0.59027} {t_min_c = -40} {t_max_c = 125}} {}}

test boxtc-wide {the line swept past both bounds reads as the line} -body {
    boxtc_case wide
} -result {0 {{tc_ppm = 16.9414} {vref_min_v = 0.5896} {vref_max_v = 0.59125} {vref_27_v = 0.59027} {t_min_c = -40} {t_max_c = 125}} {}}

# sweeps short of a bound
test boxtc-short-cold {sweep from -39.9 C} -body {
    boxtc_case short_cold
} -match glob -result {1 {} {boxtc: */short_cold.txt: the sweep starts at -39.9 C and does not reach -40 C}}

test boxtc-short-hot {sweep to 124.9 C} -body {
    boxtc_case short_hot
} -match glob -result {1 {} {boxtc: */short_hot.txt: the sweep ends at 124.9 C and does not reach 125 C}}

test boxtc-miss-cold {sweep from -35 C} -body {
    boxtc_case miss_cold
} -match glob -result {1 {} {boxtc: */miss_cold.txt: the sweep starts at -35 C and does not reach -40 C}}

test boxtc-miss-hot {sweep to 120 C} -body {
    boxtc_case miss_hot
} -match glob -result {1 {} {boxtc: */miss_hot.txt: the sweep ends at 120 C and does not reach 125 C}}

# inputs that must fail
test boxtc-missing {no such file} -body {
    boxtc_case missing
} -match glob -result {1 {} {boxtc: */missing.txt: no such file}}

test boxtc-empty {a file of no bytes} -body {
    boxtc_case empty
} -match glob -result {1 {} {boxtc: */empty.txt: no data, the file is empty}}

test boxtc-two-points {two points, one short of the fewest} -body {
    boxtc_case two_points
} -match glob -result {1 {} {boxtc: */two_points.txt: 2 points, at least 3 are needed}}

test boxtc-garbled {one line overwritten} -body {
    boxtc_case garbled
} -match glob -result {1 {} {boxtc: */garbled.txt: line 12 is not two or more numbers: '1.5000%000e+01  5.98x87500e-01'}}

test boxtc-truncated {last line cut inside its VREF value} -body {
    boxtc_case truncated
} -match glob -result {1 {} {boxtc: */truncated.txt: the last line has no line end, the file was cut short}}

test boxtc-repeated {a temperature written twice} -body {
    boxtc_case repeated
} -match glob -result {1 {} {boxtc: */repeated.txt: temperature does not increase at line 19 (45 C after 45 C)}}

test boxtc-descending {sweep from the hot end down} -body {
    boxtc_case descending
} -match glob -result {1 {} {boxtc: */descending.txt: temperature does not increase at line 2 (120 C after 125 C)}}

test boxtc-nan {VREF nan at 60 C} -body {
    boxtc_case nan
} -match glob -result {1 {} {boxtc: */nan.txt: line 21 holds a value that is not finite: '6.00000000e+01 -nan'}}

test boxtc-inf {VREF inf at 100 C} -body {
    boxtc_case inf
} -match glob -result {1 {} {boxtc: */inf.txt: line 29 holds a value that is not finite: '1.00000000e+02  inf'}}

test boxtc-zero-vref {VREF of 0 V at 27 C} -body {
    boxtc_case zero_vref
} -match glob -result {1 {} {boxtc: */zero_vref.txt: VREF at 27 C is 0 V, not positive}}

test boxtc-folder {a folder in place of the file stops the check} -body {
    boxtc_run $boxtc_cases
} -match glob -result {1 {} {boxtc: */boxtc: check stopped, *}}

test boxtc-usage {exit status 2 without a file} -body {
    boxtc_run
} -result {2 {} {usage: tclsh check/boxtc.tcl FILE}}

cleanupTests
