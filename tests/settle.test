set settle_cases [file join $root tests cases settle]

proc settle_run {args} {
    check_run settle {*}$args
}

proc settle_case {name} {
    return [settle_run [file join $::settle_cases $name.txt]]
}

# traces that pass, expected figures derived in tests/cases/settle/README.md
test settle-slow-settled {1 ms ramp, VREF settled well before t0} -body {
    settle_case slow_settled
} -result {0 {{t_start_us = 0.0000}} {}}

test settle-ringing {ringing after t0 that stays inside the band} -body {
    settle_case ringing
} -result {0 {{t_start_us = 0.0000}} {}}

test settle-above {overshoot above the band, back in between two rows} -body {
    settle_case above
} -result {0 {{t_start_us = 3.3200}} {}}

test settle-below {slow rise from below the band, in between two rows} -body {
    settle_case below
} -result {0 {{t_start_us = 2.6650}} {}}

test settle-straddle-before {rows around t0, back in the band before it} -body {
    settle_case straddle_before
} -result {0 {{t_start_us = 0.0000}} {}}

test settle-straddle-after {rows around t0, back in the band after it} -body {
    settle_case straddle_after
} -result {0 {{t_start_us = 0.0500}} {}}

test settle-last-out {VREF leaves the band on the last row} -body {
    settle_case last_out
} -result {0 {{t_start_us = 50.0100}} {}}

test settle-wrong-value {VREF settles at 0.1 V against 0.69 V} -body {
    settle_case wrong_value
} -result {0 {{t_start_us = 52.0100}} {}}

test settle-stuck-zero {VREF stays at 0 V} -body {
    settle_case stuck_zero
} -result {0 {{t_start_us = 55.0100}} {}}

test settle-valid-99 {VDD ends at 1.62 V, t0 at 99 %} -body {
    settle_case valid_99
} -result {0 {{t_start_us = 3.0200}} {}}

test settle-valid-162 {VDD ends at 1.98 V, t0 at 1.62 V} -body {
    settle_case valid_162
} -result {0 {{t_start_us = 3.3800}} {}}

test settle-valid-hair {99 % of VDD a hair below 1.62 V} -body {
    settle_case valid_hair
} -result {0 {{t_start_us = 10.0000}} {}}

test settle-supply-up {VDD valid on the first row, t0 at 0 s} -body {
    settle_case supply_up
} -result {0 {{t_start_us = 1.5000}} {}}

test settle-edge {rows exactly on both band edges count as inside} -body {
    settle_case edge
} -result {0 {{t_start_us = 0.0000}} {}}

test settle-past-upper {a row 1.0001 % above the target is outside} -body {
    settle_case past_upper
} -result {0 {{t_start_us = 9.0110}} {}}

test settle-past-lower {a row 1.0001 % below the target is outside} -body {
    settle_case past_lower
} -result {0 {{t_start_us = 19.0110}} {}}

test settle-repeated-time {a breakpoint written twice} -body {
    settle_case repeated_time
} -result {0 {{t_start_us = 3.3200}} {}}

test settle-header-case {header names in other letter cases} -body {
    settle_case header_case
} -result {0 {{t_start_us = 3.3200}} {}}

test settle-long-enough {trace ends exactly 50 us after t0} -body {
    settle_case long_enough
} -result {0 {{t_start_us = 2.0100}} {}}

test settle-within-rounding {trace ends 0.5 ns short of 50 us after t0} -body {
    settle_case within_rounding
} -result {0 {{t_start_us = 2.0100}} {}}

test settle-ss-cold {startup bench output, ss, 1.62 V, -40 C, 1 us ramp} -body {
    settle_case ss_cold_1us
} -result {0 {{t_start_us = 8.0286}} {}}

# inputs that must fail
test settle-just-short {trace ends 2 ns short of 50 us after t0} -body {
    settle_case just_short
} -match glob -result {1 {} {settle: */just_short.txt: the trace ends 49.998 us after t0 = 0.99 us, short of 50 us, so the run was cut short}}

test settle-missing {no such file} -body {
    settle_case missing
} -match glob -result {1 {} {settle: */missing.txt: no such file}}

test settle-empty {a file of no bytes} -body {
    settle_case empty
} -match glob -result {1 {} {settle: */empty.txt: no data, the file is empty}}

test settle-header-only {the header and no rows} -body {
    settle_case header_only
} -match glob -result {1 {} {settle: */header_only.txt: 0 rows of data, at least 2 are needed}}

test settle-one-row {the header and one row} -body {
    settle_case one_row
} -match glob -result {1 {} {settle: */one_row.txt: 1 row of data, at least 2 are needed}}

test settle-truncated {ss file cut inside a VREF value} -body {
    settle_case truncated
} -match glob -result {1 {} {settle: */truncated.txt: the last line has no line end, the file was cut short}}

test settle-garbled {one row overwritten} -body {
    settle_case garbled
} -match glob -result {1 {} {settle: */garbled.txt: line 4 is not four numbers: '1.00000000e-06  1.62#00000e+00  7.2000x000e-01  6.9000000...'}}

test settle-three-columns {a row without its target} -body {
    settle_case three_columns
} -match glob -result {1 {} {settle: */three_columns.txt: line 5 is not four numbers: '3.00000000e-06  1.62000000e+00  7.10000000e-01'}}

test settle-five-columns {a row with a fifth number} -body {
    settle_case five_columns
} -match glob -result {1 {} {settle: */five_columns.txt: line 5 is not four numbers: '3.00000000e-06  1.62000000e+00  7.10000000e-01  6.9000000...'}}

test settle-nan {VREF nan at 3 us} -body {
    settle_case nan
} -match glob -result {1 {} {settle: */nan.txt: line 5 holds a value that is not finite: '3.00000000e-06  1.62000000e+00 -nan  6.90000000e-01'}}

test settle-inf {VDD inf at 3 us} -body {
    settle_case inf
} -match glob -result {1 {} {settle: */inf.txt: line 5 holds a value that is not finite: '3.00000000e-06  inf  7.10000000e-01  6.90000000e-01'}}

test settle-wrong-header {v(VDD) and v(VREF) swapped in the header} -body {
    settle_case wrong_header
} -match glob -result {1 {} {settle: */wrong_header.txt: line 1 is not the header 'time v(VDD) v(VREF) vref_target': 'time            v(VREF)         v(VDD)          vref_target'}}

test settle-no-header {rows without the header} -body {
    settle_case no_header
} -match glob -result {1 {} {settle: */no_header.txt: line 1 is not the header 'time v(VDD) v(VREF) vref_target': '0.00000000e+00  0.00000000e+00  0.00000000e+00  6.9000000...'}}

test settle-time-back {two rows in reverse order} -body {
    settle_case time_back
} -match glob -result {1 {} {settle: */time_back.txt: time goes back at line 6 (3e-06 s after 5e-06 s)}}

test settle-target-varies {target 0.6901 V on one row} -body {
    settle_case target_varies
} -match glob -result {1 {} {settle: */target_varies.txt: the target changes at line 6 (0.6901 V against 0.69 V on line 2)}}

test settle-target-zero {target of 0 V} -body {
    settle_case target_zero
} -match glob -result {1 {} {settle: */target_zero.txt: the target on line 2 is 0 V, not positive}}

test settle-vdd-never-valid {VDD stays at 0 V} -body {
    settle_case vdd_never_valid
} -match glob -result {1 {} {settle: */vdd_never_valid.txt: VDD on the last row is 0 V, not positive}}

test settle-folder {a folder in place of the file stops the check} -body {
    settle_run $settle_cases
} -match glob -result {1 {} {settle: */settle: check stopped, *}}

test settle-usage {exit status 2 without a file} -body {
    settle_run
} -result {2 {} {usage: tclsh check/settle.tcl FILE}}

cleanupTests
