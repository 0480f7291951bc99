# the bandgap's elements: D1 of 3 units and D2 of 24, units of two
# 10 um fingers, two rows of six in each of the four wells
proc draw_cell {} {
    return [snerra::dtmos nfet_01v8 10 1 3 24 -rows 2 -nodes {X D2} -source VSS]
}
