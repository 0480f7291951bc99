# Snerra

Snerra is a library of SKY130 layout primitives written as Magic Tcl procedures, and the analog blocks built from it: a current-summing bandgap reference with DTMOS reference elements, and a relaxation oscillator biased from the reference current. The blocks serve a monitoring chip that must start and run from -40 to 125 °C on a supply of 1.62 to 1.98 V, and use only the 1.8 V devices of sky130A.

Every layout is drawn by a generator under `magic/`, every schematic and testbench is an xschem drawing under `xschem/`, and every figure comes from ngspice with the kit's combined model library.

## Commands

    make         # netlists every schematic with xschem and generates every layout with Magic
    make test    # make, the project's own tests, and every sign-off run

`make check` runs the tcltest suites and the guard ring check (`check/guardring.tcl`) on every built layout, and `make signoff` runs `signoff run` on each configuration in `signoff/`. Built files go to `build/`. Each cell's schematic is netlisted twice, to `build/netlist/` with every device and to `build/lvs/` without the devices marked `lvs_ignore=open` (the ps2dn diodes, which Magic does not extract), and LVS reads the second. CI runs `bash .ci/run`, which installs what is missing, runs `make test` and prints `signoff/pending`.

Studies run outside CI, each with its own Makefile that prints its tables: `make -C study/resistor_temperature` (needs python3 with NumPy), `make -C study/dtmos_element` (with the target `extracted`, which compares the extracted `prim_dtmos` with its schematic and the junction values of every extracted finger with the drawn ones), `make -C study/bandgap_review` and `make -C study/startup` (the supply ramp study), which need the netlists from `make`. `make -C study/startup mismatch` runs 300 start-ups with mismatch at tt and ss_cold through `signoff sim`, with and without the start-up device M3. `make figures` redraws the datasheet plots in `doc/figures/` with ngspice's `gnuplot` command, and needs Debian's gnuplot package.

The bandgap schematic is `xschem/bandgap.sch`, and `signoff/bandgap.toml` holds it to the specification's rows at every corner until its layout exists. Its datasheet is `doc/bandgap.rst`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and judges DRC, LVS, extraction and the specification table. A configuration is signed off only when the last line of its run is `SIGNOFF PASS`. A run that ends in `SIGNOFF OPEN` has failed items that are all listed in `signoff/pending`, and is not signed off.

The limits and corners in `signoff/*.limits.toml` are locked copies and are never edited here.

## Tools

| tool | version used | source |
|---|---|---|
| Magic | 8.3.629 | installed with the machine |
| xschem | 3.4.7 | installed with the machine |
| netgen | 1.5.321 | installed with the machine, called by `signoff` |
| ngspice | 45 | installed with the machine |
| KLayout | 0.30.8 | installed with the machine, called by `signoff` |
| sky130A | open_pdks build in `$PDK_ROOT` | installed with the machine |
| make, tcl, tcllib, git | Debian 13 | installed by `.ci/run` when missing |
| gnuplot | Debian 13 | for `make figures` only |

Magic, xschem and netgen are not taken from Debian, whose packages are older than the versions above. The tcltest package comes with Debian's tcl package.
