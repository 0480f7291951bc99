# Junction check cases

Magic extracts each finger of a multi-finger MOSFET as its own device and splits the shared diffusions between the fingers. `check/junctions.tcl` compares the as, ps, ad and pd of every extracted finger with the schematic's values for the whole device divided by nf. The side of a finger on the schematic's source net is compared with as and ps, the other side with ad and pd, whatever the order in which Magic wrote the terminals. A value passes within 1 % of the drawn one or within 0.001 of it. Fingers with drain and source on one net carry no junction current and are only counted.

Every file here is written by `generate.tcl` in this folder, from the repository root:

    tclsh tests/cases/junctions/generate.tcl

`schematic/` holds netlists in the form of xschem's LVS view, `extracted/` netlists in the form of Magic's extraction through `signoff extract`. The empty file has no room for the line that names the generator.

## The cell small

`schematic/small.spice` has four devices. The drawn values follow the kit's convention for a unit of two fingers around one shared source, with 0.29 µm of diffusion beside each gate: a drain of w × 0.29 µm² and 2 (w + 0.29) µm, a source half of that width on each finger, w × 0.145 µm² and w + 0.29 µm.

| device | model | nets (d g s b) | W / nf / L | copies | fingers | as | ps | ad | pd |
|---|---|---|---|---|---|---|---|---|---|
| M1 | nfet_01v8 | A G VSS VSS | 20 / 2 / 1 | 1 | 2 | 1.45 | 10.29 | 2.9 | 20.58 |
| M2 | nfet_01v8_lvt | B G VSS VSS | 8 / 2 / 0.5 | 2 | 4 | 0.58 | 4.29 | 1.16 | 8.58 |
| M3 | pfet_01v8 | C G VDD VDD | 2 / none / 0.5 | 1 | 1 | 0.58 | 4.58 | 0.58 | 4.58 |
| MX | nfet_01v8 | VSS VSS VSS VSS | 20 / 2 / 1 | 1 | 2 | not compared | | | |

The values are per finger. M3, of one finger, has the drain's values on both sides. M2 gives its count on a continuation line, as xschem does, and M3 has no nf, which counts as 1. `extracted/clean.spice` has the nine fingers with these values, the dummy MX with its source area lumped on one finger and 0 on the other.

`schematic/tiny.spice` has one device of two fingers of w = 0.42 µm, where 1 % of the drawn as of 0.0609 µm² is below the absolute tolerance of 0.001 µm².

## Cases that pass

| file | change from clean |
|---|---|
| `swapped.spice` | X1, X3 and X5 written source first, their as and ad exchanged |
| `suffixes.spice` | values of X0, X1, X2 and X7 written with the suffixes meg, k, m, M, u, p, g, t, n, f and K |
| `as_inside.spice` | as of X0 1.4644 and of X1 1.4356, 0.0144 from 1.45 against a tolerance of 0.0145 |
| `as_inside_reversed.spice` | the same two values on X1 and X0 |
| `abs_inside.spice` | tiny, as of X0 0.0618, 0.0009 above the drawn value |

With `schematic/parallel.spice`, where M2 is drawn as two devices M2A and M2B of one copy each, `clean.spice` passes with the four fingers in one group.

## Mismatches

| file | change from clean | found |
|---|---|---|
| `zero_source.spice` | the whole shared source of M1 on X0, as and ps of X1 0 | as and ps off at X0 and X1 |
| `as_high.spice` | as of X0 1.4646, 0.0146 high | as off at X0 |
| `as_low.spice` | as of X1 1.4354, 0.0146 low | as off at X1 |
| `ad_high_swapped.spice` | X1 written source first with 2.93 on its drain, 0.03 high against 0.029 | ad off at X1 |
| `abs_outside.spice` | tiny, as of X0 0.062, 0.0011 above the drawn value | as off at X0 |
| `missing_finger.spice` | X5 left out | 1 missing of M2 |
| `extra_finger.spice` | a fifth finger X9 of M2 | 1 too many of M2 |

## Inputs that stop the check

| file | change |
|---|---|
| `no_device.spice` | a finger X9 from A to B, which no device has |
| `other_width.spice` | X2 with w = 4.1 |
| `no_finger.spice` | X6, the one finger of M3, left out |
| `garbled.spice` | as of X1 written `1.4x5` |
| `three_terminals.spice` | X3 without its body |
| `broken_parameter.spice` | `ps` of X4 without its value |
| `merged.spice` | X6 with m=2 |
| `other_cell.spice` | clean under the name large |
| `no_subckt.spice` | clean without its .subckt line |
| `truncated.spice` | cut inside the line of X4, without .ends |
| `dummies.spice` | only the fingers of MX, checked against `schematic/dummies.spice` with only MX |
| `empty.spice` | no bytes |

`schematic/expression.spice` gives ad of M1 as the expression xschem's symbol holds, which the check does not evaluate. `schematic/parallel_unequal.spice` gives M2B another as than M2A, so their fingers cannot be told apart. `schematic/truncated.spice` is cut before its last device. A missing file is tested with `missing.spice` in either folder, and a read error with the folder `extracted` in place of a file.
