# Box-method check cases

The sweeps here are written by `generate.tcl` in this folder in the format of ngspice's `wrdata` with one vector, a temperature in °C and VREF in V on each line, each value printed as `% .8e ` and the line ended by a newline. The script is run from the repository root and rewrites every `*.txt` file here:

    tclsh tests/cases/boxtc/generate.tcl

`check/boxtc.tcl` takes the box from -40 to 125 °C and divides by VREF at 27 °C times 165 K. A sample within 1e-6 °C of -40, 27 or 125 °C stands for that temperature. Otherwise the value there is interpolated linearly between the two neighbouring samples, and samples beyond the bounds are left out. When the extreme value occurs at two samples, the colder one is reported. Every value the generator writes has at most seven decimals, so the files hold the formulas below exactly.

## Sweeps that pass

| file | VREF (V) against T (°C) | samples |
|---|---|---|
| `parabola.txt` | 0.6 - 2e-6 (T - 42.5)² | every 5 °C from -40 to 125 |
| `line.txt` | 0.59 + 1e-5 T | every 1 °C from -40 to 125 |
| `cold_high.txt` | 0.61 - 6e-5 x + 1e-7 x², with x = T + 40 | every 1 °C from -40 to 125 |
| `hot_high.txt` | the VREF column of `cold_high.txt` in reverse order | every 1 °C from -40 to 125 |
| `interpolated.txt` | 0.598, 0.5995, 0.600, 0.601, 0.6005, 0.5985 | at -40, 0, 20, 30, 60, 125 |
| `three.txt` | 0.599, 0.600, 0.598 | at -40, 27, 125 |
| `edge.txt` | `parabola.txt` with its ends moved to -39.9999995 and 124.9999995 | |
| `columns.txt` | `line.txt` with the temperature and 1.8 V as third and fourth columns, as `wrdata` writes a second vector | |
| `wide.txt` | 0.59 + 1e-5 T | every 5 °C from -52.5 to 137.5 |

The expected figures follow from the definition of the box coefficient, step by step. Every result is in ppm/°C.

**parabola.** The vertex at 42.5 °C is not a sample. The samples at 40 and 45 °C lie 2.5 °C from it and share the maximum, 0.6 - 2e-6 × 6.25 = 0.5999875 V, reported at 40 °C. Both ends lie 82.5 °C from the vertex and share the minimum, 0.6 - 2e-6 × 6806.25 = 0.5863875 V, reported at -40 °C. 27 °C falls between the samples at 25 °C (0.6 - 2e-6 × 306.25 = 0.5993875 V) and 30 °C (0.6 - 2e-6 × 156.25 = 0.5996875 V), which gives 0.5993875 + 0.4 × 0.0003 = 0.5995075 V. The parabola itself is 0.5995195 V at 27 °C, but the check reads only the samples. The result is 0.0136 / (0.5995075 × 165) × 1e6 = 0.0136 / 98.9187375 × 1e6 = 137.4866.

**line.** The minimum is 0.5896 V at -40 °C, the maximum 0.59125 V at 125 °C, and the sample at 27 °C is 0.59027 V. The result is 0.00165 / (0.59027 × 165) × 1e6 = 16.9414.

**cold_high and hot_high.** The slope of the curve, -6e-5 + 2e-7 x, is negative for every x below 300, so VREF falls over the whole range. Its maximum is 0.61 V at -40 °C and its minimum at x = 165 is 0.61 - 0.0099 + 0.0027225 = 0.6028225 V at 125 °C. At 27 °C (x = 67) it is 0.61 - 0.00402 + 0.0004489 = 0.6064289 V, and the result is 0.0071775 / 100.0607685 × 1e6 = 71.7314. The reversed column puts the maximum at 125 °C and the minimum at -40 °C, and it holds at 27 °C the value of the first curve at 58 °C (x = 98), 0.61 - 0.00588 + 0.0009604 = 0.6050804 V. Its result is 0.0071775 / 99.838266 × 1e6 = 71.8913. The same points in reverse order must therefore give a different figure.

**interpolated.** 27 °C lies 0.7 of the way from 20 to 30 °C, so VREF there is 0.600 + 0.7 × 0.001 = 0.6007 V. The maximum is 0.601 V at 30 °C, the minimum 0.598 V at -40 °C, and the result is 0.003 / 99.1155 × 1e6 = 30.2677.

**three.** Three points are the fewest accepted. The result is 0.002 / (0.6 × 165) × 1e6 = 20.2020.

**edge.** Both ends lie 5e-7 °C inside the bounds, within the tolerance of 1e-6 °C. The figures are those of `parabola.txt`, and the minimum is reported at -39.9999995 °C.

**columns and wide.** Both give the figures of `line.txt`. In `wide.txt` neither bound is a sample, so VREF at -40, 27 and 125 °C is interpolated, which is exact on a line. Read over the whole sweep, it would give 0.0019 / (0.59027 × 165) × 1e6 = 19.5083.

## Inputs that fail

Each of these must end the check with exit status 1, a message on standard error and nothing on standard output.

| file | change | message |
|---|---|---|
| `short_cold.txt` | `parabola.txt` starting at -39.9 °C | does not reach -40 C |
| `short_hot.txt` | `parabola.txt` ending at 124.9 °C | does not reach 125 C |
| `miss_cold.txt` | `parabola.txt` without its -40 °C line | does not reach -40 C |
| `miss_hot.txt` | `parabola.txt` without its 125 °C line | does not reach 125 C |
| `empty.txt` | no bytes | no data |
| `two_points.txt` | only -40 and 125 °C | at least 3 are needed |
| `garbled.txt` | line 12 of `parabola.txt` overwritten with stray characters | line 12 is not two or more numbers |
| `truncated.txt` | `parabola.txt` cut after `5.8638` on its last line, which still reads as a number | cut short |
| `repeated.txt` | the 45 °C line of `parabola.txt` written twice | temperature does not increase at line 19 |
| `descending.txt` | `parabola.txt` from 125 down to -40 °C | temperature does not increase at line 2 |
| `nan.txt` | VREF at 60 °C written as `-nan` | not finite |
| `inf.txt` | VREF at 100 °C written as `inf` | not finite |
| `zero_vref.txt` | VREF of 0 V everywhere | not positive |

A missing file is tested with `missing.txt`, which does not exist, and a read error with this folder in place of a file.
