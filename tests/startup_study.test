set study_cases [file join $root tests cases startup_study]
set study_mismatch [file join $root study startup mismatch.tcl]
set study_ramp [file join $root study startup ramp.tcl]

proc study_case {name} {
    file join $::study_cases $name
}

proc mismatch_call {args} {
    study_call $::study_mismatch $args
}

proc ramp_call {args} {
    study_call $::study_ramp $args
}

# VREF and the target on the last row, then whether VREF ended outside the band
proc mismatch_final {name} {
    study_call $::study_mismatch [string map [list PATH [list [study_case final/$name.txt]]] {
        set state [mismatch::final_state PATH]
        list {*}$state [mismatch::outside {*}$state]
    }]
}

# final state, expected values derived in tests/cases/startup_study/README.md
test mismatch-final-inside {VREF ends 3.1 mV above the target} -body {
    mismatch_final inside
} -result {0 {6.9310000000e-01 6.9000000000e-01 0} {}}

test mismatch-final-above {VREF ends 10 mV above the target} -body {
    mismatch_final above
} -result {0 {7.0000000000e-01 6.9000000000e-01 1} {}}

test mismatch-final-below {VREF ends 10 mV below the target} -body {
    mismatch_final below
} -result {0 {6.8000000000e-01 6.9000000000e-01 1} {}}

test mismatch-final-edge-lower {VREF ends on the lower band edge} -body {
    mismatch_final edge_lower
} -result {0 {6.8310000000e-01 6.9000000000e-01 0} {}}

test mismatch-final-edge-upper {VREF ends on the upper band edge} -body {
    mismatch_final edge_upper
} -result {0 {6.9690000000e-01 6.9000000000e-01 0} {}}

test mismatch-final-past-lower {VREF ends 1.0001 % below the target} -body {
    mismatch_final past_lower
} -result {0 {6.8309931000e-01 6.9000000000e-01 1} {}}

test mismatch-final-past-upper {VREF ends 1.0001 % above the target} -body {
    mismatch_final past_upper
} -result {0 {6.9690069000e-01 6.9000000000e-01 1} {}}

test mismatch-final-missing {no such trace} -body {
    mismatch_call mismatch::final_state [study_case final/missing.txt]
} -match glob -result {1 {} {MISMATCH INPUT: no trace */final/missing.txt}}

test mismatch-final-header-only {the header and no rows} -body {
    mismatch_call mismatch::final_state [study_case final/header_only.txt]
} -match glob -result {1 {} {MISMATCH INPUT: no rows in */final/header_only.txt}}

test mismatch-final-garbled {stray characters in VREF on the last row} -body {
    mismatch_call mismatch::final_state [study_case final/garbled.txt]
} -match glob -result {1 {} {MISMATCH INPUT: last row of */final/garbled.txt is not four numbers}}

test mismatch-final-cut {last row cut short inside VREF} -body {
    mismatch_call mismatch::final_state [study_case final/cut.txt]
} -match glob -result {1 {} {MISMATCH INPUT: last row of */final/cut.txt is not four numbers}}

# start-up time
test mismatch-start-good {the figure of a post log} -body {
    mismatch_call mismatch::start_time [study_case post/good.log]
} -result {0 7.0951 {}}

test mismatch-start-failed {a post log with the check's error in place of the figure} -body {
    mismatch_call mismatch::start_time [study_case post/failed.log]
} -match glob -result {1 {} {MISMATCH INPUT: no t_start_us in */post/failed.log}}

test mismatch-start-missing {no such post log} -body {
    mismatch_call mismatch::start_time [study_case post/missing.log]
} -match glob -result {1 {} {MISMATCH INPUT: no post log */post/missing.log}}

# tally
test mismatch-tally {three samples, the worst in the middle, the nominal run left out} -body {
    mismatch_call mismatch::tally [study_case tally]
} -result {0 {runs 3 ended_outside 1 over_limit 2 worst_us 24.61 worst_run tt_ramp_1e-06_temp_-40.0_sample_2 lowest_final_pct -1.45} {}}

test mismatch-tally-command {the same folder through the command line} -body {
    study_exec $study_mismatch "tt with M3" [study_case tally]
} -result {0 {tt with M3 runs 3 ended_outside 1 over_limit 2 worst_us 24.61 worst_run tt_ramp_1e-06_temp_-40.0_sample_2 lowest_final_pct -1.45} {}}

test mismatch-tally-no-samples {only the nominal run} -body {
    mismatch_call mismatch::tally [study_case no_samples]
} -match glob -result {1 {} {MISMATCH INPUT: no sample folders in */no_samples}}

test mismatch-tally-no-samples-command {the command line stops with status 1} -body {
    study_exec $study_mismatch "tt with M3" [study_case no_samples]
} -match glob -result {1 {} {mismatch: no sample folders in */no_samples}}

# ramp study
test ramp-usage {run without arguments, the source guard still lets it run} -body {
    study_exec $study_ramp
} -result {2 {} {usage: tclsh ramp.tcl NETLIST BUILD}}

test ramp-between-rising {0.5 between 0 and 2} -body {
    ramp_call between 0.0 0.0 4.0 2.0 0.5
} -result {0 1.0 {}}

test ramp-between-falling {0.5 between 2 and 0} -body {
    ramp_call between 0.0 2.0 4.0 0.0 0.5
} -result {0 3.0 {}}

test ramp-between-equal {equal values give the later time as written} -body {
    ramp_call between 1e-6 0.5 3e-6 0.5 0.5
} -result {0 3e-6 {}}

test ramp-first-above-between {rising through 1 between two rows} -body {
    ramp_call first_above {0 1 2 4} {0.0 0.25 0.5 1.5} 1.0
} -result {0 3.0 {}}

test ramp-first-above-at-level {a row exactly at the level is not above it} -body {
    ramp_call first_above {0 1 2 3 4} {0.0 1.0 0.5 0.75 2.0} 1.0
} -result {0 3.2 {}}

test ramp-first-above-first-row {above from the first row} -body {
    ramp_call first_above {5e-7 1e-6} {2.0 3.0} 1.0
} -result {0 5e-7 {}}

test ramp-first-above-never {rises to the level and no further} -body {
    ramp_call first_above {0 1 2 3} {0.0 0.25 0.5 1.0} 1.0
} -result {0 {} {}}

test ramp-stays-below-between {two excursions, the later one ends between two rows} -body {
    ramp_call stays_below {0 1 2 3 5} {0.0 2.0 0.0 1.5 0.5} 1.0
} -result {0 4.0 {}}

test ramp-stays-below-at-level {a row exactly at the level counts as at or above it} -body {
    ramp_call stays_below {0 1 2 3} {2.0 0.5 1.0 0.0} 1.0
} -result {0 2.0 {}}

test ramp-stays-below-never {never reaches the level} -body {
    ramp_call stays_below {0 1 2} {0.0 0.5 0.75} 1.0
} -result {0 0.0 {}}

test ramp-stays-below-end {still at the level on the last row} -body {
    ramp_call stays_below {0 1 2} {0.0 2.0 1.0} 1.0
} -result {0 {} {}}

test ramp-columns-good {three columns of three rows} -body {
    ramp_call read_columns [study_case columns/good.txt] {time v(vdd) v(vref)}
} -result {0 {{0.00000000e+00 1.00000000e-06 3.00000000e-05} {0.00000000e+00 1.62000000e+00 1.62000000e+00} {0.00000000e+00 6.94986000e-01 6.94986000e-01}} {}}

test ramp-columns-missing {no such file} -body {
    ramp_call read_columns [study_case columns/missing.txt] {time v(vdd) v(vref)}
} -match glob -result {1 {} {ramp.tcl: */columns/missing.txt is missing}}

test ramp-columns-garbled {stray characters in a row} -body {
    ramp_call read_columns [study_case columns/garbled.txt] {time v(vdd) v(vref)}
} -match glob -result {1 {} {ramp.tcl: */columns/garbled.txt: not a number: 1.62#00000e+00}}

test ramp-columns-short-row {a row without its VREF} -body {
    ramp_call read_columns [study_case columns/short_row.txt] {time v(vdd) v(vref)}
} -match glob -result {1 {} {ramp.tcl: */columns/short_row.txt: garbled row: *1.00000000e-06  1.62000000e+00}}

test ramp-columns-nan {VREF written as -nan} -body {
    ramp_call read_columns [study_case columns/nan.txt] {time v(vdd) v(vref)}
} -match glob -result {1 {} {ramp.tcl: */columns/nan.txt*}}

cleanupTests
