# Crossing check cases

The crossing bench breaks the bandgap loop at the gate node `vg` and sweeps it at every temperature. It records the branch current, a copy of the M2 mirror current, and V(X) - V(Y). The loop settles where V(X) - V(Y) falls through zero as the current rises, and a second crossing at low current is a cold-start failure. `check/crossings.tcl` counts the crossings at each temperature and takes the least separation below the operating point.

The files here are written by `generate.tcl` in this folder in the format of ngspice's `wrdata` with `appendwrite`, `wr_singlescale` and `wr_vecnames` set. Each temperature block starts with the header `time celsius branch separation` and holds rows of the sweep time in s (the bench ramps vg from VDD to 0 V over 1000 s), the temperature in °C, the branch current in A and V(X) - V(Y) in V. Each value is printed as `% .8e ` and each line ends with a newline. The script is run from the repository root and rewrites every synthetic `*.txt` file here:

    tclsh tests/cases/crossings/generate.tcl

Given the two full bench outputs as arguments, the healthy one first, it also rewrites `real_healthy.txt` and `real_no_m3.txt`.

## Rules applied

Only points above 10 pA take part. A point counts as zero when |V(X) - V(Y)| is at most 1 µV per nA of its branch current, and as + or - otherwise. Along the points in order of current, each run of zero points is one crossing, and so is each sign change between two neighbouring nonzero points. The operating current is taken at the highest crossing that has + as the nearest nonzero sign below and - above. Across a sign change it is the zero of the line through the two points. For a zero run it is the zero of the line through the two neighbouring points, in the run or just outside it, where V(X) - V(Y) itself changes sign, and the current of the point with the least |V(X) - V(Y)| when it does not change sign. The separation is the least V(X) - V(Y) over the points from 5 % to 80 % of the operating current, or over all points when there is no operating current. Detail lines show four significant digits, and the last figure is printed with four decimals.

## Sweeps that pass

Currents are in nA on the grid 1, 2, 5, 10, 20, 50, 100, 200, 400, 600, 700, 900, 1000, 1500 and 2000 unless points are added. The base curve is V(X) - V(Y) = 1e-7 I (800 - I) V with I in nA. Blocks are at 27 °C unless given. The first column starts at 1.8 and falls by 0.05 per row, and is not read by the check.

| file | content |
|---|---|
| `one.txt` | the base curve |
| `two.txt` | 1e-7 (I - 18)(800 - I) |
| `none.txt` | 1e-7 I (3000 - I) |
| `touch.txt` | the base curve with 0 V at 100 nA |
| `plateau.txt` | the base curve with +0.5, -0.5, +0.2, -0.3 and -0.8 µV at 2, 5, 10, 20 and 50 nA |
| `floor_below.txt` | the base curve with +1, -1 and -1 µV added at 5, 9 and 10 pA |
| `floor_above.txt` | the base curve with -1 µV added at 11 pA |
| `band_inside.txt` | the base curve with -99.9 µV at 100 nA |
| `band_outside.txt` | the base curve with -100.1 µV at 100 nA |
| `leakage.txt` | the base curve with 0 V added at -5e-16 A |
| `upper_header.txt` | `one.txt` with its header in capitals |
| `order_rising.txt` | the base curve at -40 °C, then `two.txt` at 125 °C |
| `order_falling.txt` | the same two blocks with 125 °C first |
| `descending.txt` | `two.txt` with its rows in order of falling current |
| `least_rising.txt` | 2e-7, 4e-7 and 1e-7 times I (800 - I) at 0, 50 and 100 °C |
| `least_falling.txt` | the same three blocks with 100 °C first |
| `window_inside.txt` | the base curve at 0 °C with 1 mV added at 39.4 nA, and at 100 °C with 2 mV added at 629.9 nA |
| `window_outside.txt` | as `window_inside.txt` with the points at 39.3 and 630.1 nA |

The expected figures are as follows.

| file | crossings | operating current (µA) | separation (mV) |
|---|---|---|---|
| `one.txt`, `floor_below.txt`, `leakage.txt`, `upper_header.txt` | 1 | 0.7875 | 3.75 |
| `two.txt`, `descending.txt` | 2 | 0.7872 | 2.4 |
| `none.txt` | 0 | none | 0.2999 |
| `touch.txt` | 2 | 0.7875 | 0 |
| `plateau.txt` | 2 | 0.7875 | -0.0008 |
| `floor_above.txt` | 2 | 0.7875 | 3.75 |
| `band_inside.txt` | 2 | 0.7875 | -0.0999 |
| `band_outside.txt` | 3 | 0.7875 | -0.1001 |
| `order_rising.txt`, `order_falling.txt` at -40 / 125 °C | 1 / 2 | 0.7875 / 0.7872 | 3.75 / 2.4 |
| `least_rising.txt`, `least_falling.txt` at 0 / 50 / 100 °C | 1 / 1 / 1 | 0.7875 | 7.5 / 15 / 3.75 |
| `window_inside.txt` at 0 / 100 °C | 1 / 1 | 0.7875 | 1 / 2 |
| `window_outside.txt` at 0 / 100 °C | 1 / 1 | 0.7875 | 3.75 / 3.75 |

**one.** The zero band at I nA is 1e-6 I V, so the base curve is (800 - I) / 10 times its band. Every grid point up to 700 nA is therefore +, and every point from 900 nA is -. The one crossing lies between 700 nA (+7 mV) and 900 nA (-9 mV), at 700 + 200 × 7 / 16 = 787.5 nA. The window runs from 39.375 to 630 nA and holds the points at 50, 100, 200, 400 and 600 nA, at 3.75, 7, 12, 16 and 12 mV. The separation is 3.75 mV.

**two.** The curve is -0.632 mV at 10 nA against a band of 10 µV and +0.156 mV at 20 nA against 20 µV, so it rises through zero near 10 + 10 × 0.632 / 0.788 = 18.02 nA. Below 10 nA it is negative and far outside the band. It falls through zero between 700 nA (682 × 100 × 1e-7 = +6.82 mV) and 900 nA (-8.82 mV), at 700 + 200 × 6.82 / 15.64 = 787.21 nA, shown as 0.7872 µA. The lower crossing goes from - to +, so it is not the operating one. The window runs from 39.36 to 629.77 nA, and the least value in it is at 50 nA, 32 × 750 × 1e-7 = 2.4 mV.

**none.** The curve is at least 100 times its band everywhere and positive, so there is no crossing and no operating current. The separation is then the least value over all points, 1e-7 × 1 × 2999 = 0.2999 mV at 1 nA.

**touch.** The point of exactly 0 V at 100 nA is zero between two positive points, one crossing. With the operating crossing of `one.txt` that makes 2. The point lies in the window, so the separation is 0 mV.

**plateau.** The five values from 2 to 50 nA are at most 0.8 µV, inside a band of at least 2 µV, so they form one zero run despite changing sign inside it. The points at 1 nA (79.9 µV) and 100 nA (7 mV) are +. With the operating crossing that makes 2. The window holds the point at 50 nA, so the separation is -0.8 µV, -0.0008 mV.

**floor_below and floor_above.** The points at 5, 9 and 10 pA lie at or below the floor and are left out, so `floor_below.txt` reads as `one.txt` although its points change sign at 9 pA. The point at 11 pA is used. At -1 µV against a band of 11 nV it is -, and the change to + at 1 nA adds a crossing from - to +.

**band_inside and band_outside.** The band at 100 nA is 100 µV. At -99.9 µV the point is zero and forms a touch, which gives 2 crossings. At -100.1 µV it is -, and the changes from 50 to 100 nA and from 100 to 200 nA give 2 crossings besides the operating one. The first of them also goes from + to -, near 98.7 nA, but the highest such crossing at 787.5 nA is the operating one. Both points lie in the window and set the separation.

**leakage and upper_header.** A branch current of -5e-16 A is within the allowed -1e-15 A and lies below the floor. The header is compared without regard to case. Both files read as `one.txt`.

**order and descending.** The blocks are reported in rising temperature whatever their order in the file, with the figures of `one.txt` and `two.txt`. The minimum count is 1, the maximum 2, and the least separation is the 2.4 mV of the 125 °C block. Rows are sorted by current before the walk, so `descending.txt` gives the figures of `two.txt`. Walked in file order it would find the crossing near 18 nA going from + to -.

**least.** The sign of each curve matches the base curve, since its ratio to the band is scaled by 2 or 4. The operating current does not depend on the scale and stays 787.5 nA. The separations at 50 nA are 7.5, 15 and 3.75 mV, and the least is 3.75 mV whether its block comes last or first.

**window.** The window edges are 0.05 × 787.5 = 39.375 nA and 0.8 × 787.5 = 630 nA. The added points are far outside their bands and positive, so the crossings do not change. At 39.4 and 629.9 nA they lie inside the window and set the separation to 1 and 2 mV. At 39.3 and 630.1 nA they lie outside it, and the separation stays 3.75 mV.

## Real cases

`real_healthy.txt` and `real_no_m3.txt` are reduced from the crossing bench output on the bandgap schematic at tt, with and without the start-up device M3. They keep the header and every tenth row of the blocks at -40, 27 and 125 °C. The transient takes short steps at its start, so the rows are dense at the lowest currents and about 20 mV of vg apart above them. The figures below are those the check gives, with the points that set them.

| file | temperature (°C) | crossings | operating current (µA) | separation (mV) |
|---|---|---|---|---|
| `real_healthy.txt` | -40 | 1 | 0.8253 | 5.983 |
| `real_healthy.txt` | 27 | 1 | 0.8046 | 6.25 |
| `real_healthy.txt` | 125 | 1 | 0.7569 | 8.657 |
| `real_no_m3.txt` | -40 | 2 | 0.8157 | 1.404 |
| `real_no_m3.txt` | 27 | 2 | 0.793 | 1.46 |
| `real_no_m3.txt` | 125 | 1 | 0.7441 | 4.606 |

In the healthy design every operating current is interpolated across a sign change, for example at -40 °C between 803.7 nA (+2.837 mV) and 845.0 nA (-2.586 mV). The lowest points above the floor stay well outside their band, 2.75 µV at 11.0 pA against 11 nV at -40 °C.

Without M3 the lowest points at -40 and 27 °C lie inside the zero band (0.27 nV at 11.0 pA at -40 °C), and each such run is one crossing at the bottom of the sweep, besides the operating one. At 125 °C the sweep ends at 1.29 nA, where the curve is still 53 µV against a band of 1.3 µV, so only the operating crossing is found. At -40 °C the operating current is interpolated between 803.7 nA (+1.552 mV) and 845.0 nA (-3.773 mV), and at 125 °C the point at 744.1 nA (-0.098 mV) lies inside its band, so the crossing is interpolated between it and 709.3 nA (+4.497 mV), at 743.4 nA. The separation is about a quarter of the healthy one at -40 and 27 °C.

## Inputs that fail

Each of these must end the check with exit status 1, a message on standard error and nothing on standard output. Line numbers count from the first line of the file.

| file | change | message |
|---|---|---|
| `empty.txt` | no bytes | no data |
| `header_only.txt` | a header and no rows | no rows under it |
| `truncated.txt` | `one.txt` cut after `-2.4000` on its last line, which still reads as a number | cut short |
| `garbled.txt` | line 9 of `one.txt` overwritten with stray characters | line 9 is not four numbers |
| `short_row.txt` | line 9 of `one.txt` without its separation | line 9 is not four numbers |
| `nan.txt` | the separation on line 9 written as `-nan` | not finite |
| `inf.txt` | the separation on line 9 written as `inf` | not finite |
| `wrong_header.txt` | `difference` in place of `separation` in the header | not the header |
| `no_header.txt` | `one.txt` without its header | before any header |
| `mixed.txt` | line 9 of `one.txt` at 25 °C | line 9 is at 25 C |
| `too_few.txt` | the base curve without 200, 400, 600, 1000, 1500 and 2000 nA, with two points added below the floor | 9 points above 1e-11 A |
| `negative.txt` | the base curve with a point added at -2e-15 A | below -1e-15 A |
| `repeated.txt` | blocks at 27, 125 and again 27 °C | a second block at 27 C |
| `empty_window.txt` | the base curve at 1 to 10 nA in steps of 1 nA, 700, 900 and 1000 nA | no point from 3.9375e-08 to 6.3e-07 A |

The operating current of `empty_window.txt` is 787.5 nA as in `one.txt`, and no point lies in its window from 39.375 to 630 nA. A missing file is tested with `missing.txt`, which does not exist, and a read error with this folder in place of a file.
