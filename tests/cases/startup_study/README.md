# Start-up study cases

The start-up study repeats the sign-off startup bench with mismatch for 300 samples. Each sample runs in its own folder, named after the corner and conditions with `_sample_N` at the end, which holds the trace `startup.txt` and the log `post.log` of `check/settle.tcl`. `study/startup/mismatch.tcl` reads the last row of every trace and the start-up time of every log and sums them up. `study/startup/ramp.tcl` runs the supply ramp study and measures its wrdata tables with a few level-crossing procedures. The files here are small and are not generated, and the tests in `tests/startup_study.test` call the procedures of both scripts in a child tclsh that has sourced the script.

## Traces

The traces in `final/` and in the run folders have the header `time v(VDD) v(VREF) vref_target` and rows of four numbers, each printed as `% .10e ` the way sign-off writes them. Every trace has the same first four lines and differs only in its last row:

| time (us) | VDD (V) | VREF (V) | target (V) |
|---|---|---|---|
| 0 | 0 | 0 | 0.69 |
| 1 | 1.8 | 0.72 | 0.69 |
| 20 | 1.8 | 0.69 | 0.69 |
| 51 | 1.8 | last VREF | 0.69 |

The band is ±1 % of the target, a half-width of 0.0069 V, so the edges are 0.6831 and 0.6969 V. A VREF on an edge is inside the band. The overshoot at 1 us and the settled row at 20 us show that only the last row is read.

| file | last VREF (V) | \|VREF - target\| (V) | outside |
|---|---|---|---|
| `inside.txt` | 0.6931 | 0.0031 | 0 |
| `above.txt` | 0.70 | 0.01 | 1 |
| `below.txt` | 0.68 | 0.01 | 1 |
| `edge_lower.txt` | 0.6831 | 0.0069 | 0 |
| `edge_upper.txt` | 0.6969 | 0.0069 | 0 |
| `past_lower.txt` | 0.68309931 | 0.00690069 | 1 |
| `past_upper.txt` | 0.69690069 | 0.00690069 | 1 |

The past values are 0.69 × 0.989999 and 0.69 × 1.010001, 1.0001 % from the target and 69 nV beyond an edge. `mismatch::final_state` returns the VREF and target fields as written, so the expected results repeat the text of the last row.

Decimal values exactly on an edge can parse to doubles just outside it. In doubles, 0.6969 - 0.69 is 0.0069000000000000172 while 1 % of 0.69 is 0.0068999999999999999, so `mismatch::outside` reports `edge_upper.txt` as outside. `check/settle.tcl` widens its band by a relative 1e-9 for this reason, but `mismatch::outside` has no allowance, so the test of `edge_upper.txt` is listed in `tests/misses.txt`. The lower edge happens to round inside.

These traces must fail with the error code `MISMATCH INPUT`:

| file | content | message |
|---|---|---|
| `missing.txt` | does not exist | no trace |
| `header_only.txt` | the header and no rows | no rows |
| `garbled.txt` | VREF on the last row written as `6.9#00000000e-01` | not four numbers |
| `cut.txt` | the last row cut after `6.90`, without its target or a newline | not four numbers |

## Post logs

`post/good.log` holds `t_start_us = 7.0951` as `check/settle.tcl` prints it, and `mismatch::start_time` returns `7.0951`. `post/failed.log` holds an error of the check in place of the figure and must fail with "no t_start_us", and `post/missing.log`, which does not exist, must fail with "no post log".

## Tally

`tally/` holds the nominal run and three samples, as sign-off leaves them. The limit for the start-up time is 20 us, and a run counts as over it only when its time is greater.

| folder | last VREF (V) | ended outside | t_start_us | over 20 us |
|---|---|---|---|---|
| `tt_ramp_1e-06_temp_-40.0` | 0.60 | (not read) | 50.0100 | (not read) |
| `tt_ramp_1e-06_temp_-40.0_sample_1` | 0.6952 | 0 | 20.0000 | 0 |
| `tt_ramp_1e-06_temp_-40.0_sample_2` | 0.6931 | 0 | 24.6080 | 1 |
| `tt_ramp_1e-06_temp_-40.0_sample_10` | 0.68 | 1 | 21.2500 | 1 |

Only folders whose names contain `_sample_` are read, so `runs` is 3. VREF of sample 1 and sample 2 lies 0.0052 and 0.0031 V from the target, inside the band, and VREF of sample 10 lies 0.01 V below it, so `ended_outside` is 1. Sample 1 is exactly at the limit and not over it, so `over_limit` is 2. The samples are read in dictionary order (1, 2, 10), so the worst time, 24.608 us of sample 2, is neither the first nor the last read. It is printed with two decimals as `worst_us 24.61`. The ratios of last VREF to target are 1.007536, 1.004493 and 0.985507, and the lowest gives `lowest_final_pct` (0.985507 - 1) × 100 = -1.449, printed as -1.45. Were the nominal run read as well, the tally would give 4 runs, 2 ended outside, 3 over the limit, the worst at 50.01 us in the nominal folder and a lowest of -13.04 %.

On the command line, `mismatch.tcl LABEL FOLDER` prints the label and the same pairs on one line. `no_samples/` holds only the nominal run, and the tally must fail with "no sample folders", exit status 1 on the command line.

## Ramp study procedures

`first_above` gives the time a series first rises above a level, `stays_below` the time after which it stays below the level, and both interpolate with `between`, which returns the time at which the line through two points reaches the level. Times and values here are in plain units so that every result is exact in doubles. The levels are 0.5 for `between` and 1.0 for the others.

| call | times | values | result |
|---|---|---|---|
| `between`, rising | 0, 4 | 0, 2 | 0 + (0.5 - 0) / (2 - 0) × 4 = 1.0 |
| `between`, falling | 0, 4 | 2, 0 | 0 + (0.5 - 2) / (0 - 2) × 4 = 3.0 |
| `between`, equal | 1e-6, 3e-6 | 0.5, 0.5 | the later time as written, 3e-6 |
| `first_above` | 0, 1, 2, 4 | 0, 0.25, 0.5, 1.5 | 2 + (1 - 0.5) / (1.5 - 0.5) × 2 = 3.0 |
| `first_above`, at the level | 0, 1, 2, 3, 4 | 0, 1.0, 0.5, 0.75, 2.0 | 3 + (1 - 0.75) / (2 - 0.75) × 1 = 3.2 |
| `first_above`, first row | 5e-7, 1e-6 | 2.0, 3.0 | the first time as written, 5e-7 |
| `first_above`, never | 0, 1, 2, 3 | 0, 0.25, 0.5, 1.0 | empty |
| `stays_below` | 0, 1, 2, 3, 5 | 0, 2.0, 0, 1.5, 0.5 | 3 + (1 - 1.5) / (0.5 - 1.5) × 2 = 4.0 |
| `stays_below`, at the level | 0, 1, 2, 3 | 2.0, 0.5, 1.0, 0 | 2 + (1 - 1) / (0 - 1) × 1 = 2.0 |
| `stays_below`, never | 0, 1, 2 | 0, 0.5, 0.75 | 0.0 |
| `stays_below`, at the end | 0, 1, 2 | 0, 2.0, 1.0 | empty |

A value exactly at the level is not above it for `first_above`, so the row at 1 in the at-level case is passed over and the crossing is taken from the row at 4. For `stays_below` a value at the level counts as at or above it, so the row at 2 in its at-level case ends the excursion (the row at 0 alone would give 0.6667), and a last row at the level means the series is still there at the end. In the first `stays_below` case the excursion at 1 is followed by a later one, and only the later one counts.

## Ramp tables

The files in `columns/` follow the wrdata format of the ramp study, a header of vector names and rows printed as `% .8e `, with the three columns `time v(VDD) v(VREF)`. `read_columns` compares the header in lower case with the names it is given and returns one list per column, the values as written.

`good.txt` holds rows at 0, 1 and 30 us with VDD at 0, 1.62 and 1.62 V and VREF at 0, 0.694986 and 0.694986 V. These must stop the study with exit status 1 and a message on standard error:

| file | content | message |
|---|---|---|
| `missing.txt` | does not exist | is missing |
| `garbled.txt` | line 3 with VDD `1.62#00000e+00` and VREF `6.9498x000e-01` | not a number, naming the VDD value, the first found |
| `short_row.txt` | line 3 without its VREF | garbled row |
| `nan.txt` | VREF on line 3 written as `-nan` | any message naming the file |

ngspice writes `-nan` when a run diverges, and `check/settle.tcl` and `study/bandgap_review/review.tcl` both reject values that are not finite. `read_columns` accepts it, because `string is double` takes `nan` and `inf`, so that test is listed in `tests/misses.txt`.
