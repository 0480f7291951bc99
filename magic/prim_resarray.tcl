# The bandgap's R0, R1, R2 and R3 (A, B, C and D) of 10, 41, 41 and 10
# units of 19.0 kOhm (high_po, w = 0.69 um, l = 39.3 um), so R1 / R0 is
# 4.1. Each half of the row repeats a block of 1:4:4:1 and the second
# half mirrors the first. The odd counts of R1 and R2 meet in the middle
# pair, which leaves their centroids 0.012 of a unit pitch off centre.
proc draw_cell {} {
    set half [string repeat BCABCBCDBC 5]
    set pattern $half[string cat B C][string reverse $half]
    return [snerra::resarray high_po 0.69 39.3 $pattern 1 \
        -names {A {R0P R0M} B {R1P R1M} C {R2P R2M} D {R3P R3M}}]
}
