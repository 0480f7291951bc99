# Design review cases

`bandgap.spice` is the schematic netlist of the bandgap as xschem writes it (`make build/netlist/bandgap.spice`), copied here so that the netlist edits of `study/bandgap_review/review.tcl` are tested against a fixed input. Copy it again when the schematic changes and update the expected lines in `tests/review.test`.

The broken netlists, the sweep files and the build folders of runs 7 and 8 are written by the tests themselves into their scratch folder. The sweeps use the format of ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames` set, a header line of vector names and one temperature a line from -40 to 125 °C in 5 °C steps. Each VREF vector of runs 7 and 8 is a straight line, so its box coefficient is its slope divided by its value at 27 °C. A slope of 3.6006e-5 V/°C at 0.6 V gives 60.01 ppm/°C, just above the limit of 60 ppm/°C, and 3.5994e-5 V/°C gives 59.99 ppm/°C, just below it.
