# Working on Snerra

The design is worth what its blocks meet: a written specification over corners and mismatch, clean DRC and LVS, and correct behaviour after extraction. The project grows by blocks, benches, corners, sizes and views. Circuits are drawn here, no kit macro is copied, only the processes under `$PDK_ROOT` are used, and no ideal element stays in a signed-off block. Sources are xschem schematics and SPICE, ngspice control scripts, Magic Tcl and Makefiles.

## Sign-off

`signoff` is the project's sign-off and the project writes no check that it makes. Only a last line of `SIGNOFF PASS` is signed off. Where the command is wrong or cannot serve the design, the item stays open in a pending row whose reason starts with `tool:`, the smallest own check stands in, and the design is not weakened to get round it.

Limits and corners are locked. They are copied in unchanged, included from `signoff/NAME.toml`, and compared by `signoff lock`. `signoff/pending` is the one list of what is unmet or unbuilt, and CI prints it. A row that analysis and three recorded attempts show out of reach stays listed as unmet with its best figure. No release is cut while the list holds a row.

## Daily work

- Work comes as issues, one at a time.
- Every simulation uses the kit's combined model library (`libs.tech/combined/sky130.lib.spice`).
- One run folder per worker, one thread per ngspice run, fixed seeds, and limits by count rather than by time.
- `m=` is never put on an instance of a project subcircuit, because ngspice can drop it. The instance is repeated instead.
- A test of a wrong kit name uses the made-up name `nokit`.
- Inputs that the project writes go in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`.
- Sources, small views, datasheets and short reports are committed. GDS, waveforms and extraction output never are.
- A change to the architecture gets a design review before the work, and its result goes into `doc/design_review.rst`.
- A registry is asked only for packages that the project imports.

## Checks and tests

An own check or measurement is product code and has short tests: a case just past each limit, unequal values in both orders wherever it picks a worst or a best, and a missing or garbled input, which must fail. A check that cannot run fails. A missing tool or file, an unparsed line, a crash or an undecided result is never a pass.

Each kind of figure that `signoff` does not simulate again is compared once with a hand calculation or a second simulation, closely enough to catch a factor of 2 or a swapped sign.

A planted fault is a patch under `tests/faults/` that a test applies to a copy. Its first lines say that it is a deliberate test bug. No gate is eased and no limit is changed to catch a fault. A test case that fails stays in as a listed miss that does not fail CI, and is not swapped for one that passes.

## CI

`bash .ci/run` installs what the flow uses, points `HOME` at a fresh folder when it is unset, empty or not writable, runs `make test` and prints `signoff/pending`. It must finish within 60 minutes on a machine with 2 cores.

## Writing

Documents are in English, cite a reference by title and section, and give every figure with the commit and command of the run that made it. A check that was not run, or is unmet, is written down plainly with its reason. Generated files are committed with their generator and say so.
