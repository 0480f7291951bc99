# Paints taps of the given kind whose outer edge is the box: a closed
# ring, or only its left and right sides when closed is 0, and a full
# height column at each x of columns. An n ring gets an n-well over the
# whole box unless well is 0.
proc snerra::draw_ring {kind bbox width {columns {}} {closed 1} {well 1}} {
    variable tap_width
    lassign $bbox x0 y0 x1 y1
    set ix0 [expr {$x0 + $width}]
    set iy0 [expr {$y0 + $width}]
    set ix1 [expr {$x1 - $width}]
    set iy1 [expr {$y1 - $width}]

    # the p+ implant reaches 0.125 beyond the tap, the n-well 0.2
    set grow [expr {$kind eq "n" ? 0.2 : 0.125}]
    set extent [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
    if {$kind eq "n" && $well} {
        paint_box nwell {*}$extent
    }

    set sides [list [list $x0 $y0 $ix0 $y1] [list $ix1 $y0 $x1 $y1]]
    if {$closed} {
        lappend sides [list $x0 $y0 $x1 $iy0] [list $x0 $iy1 $x1 $y1]
    }
    foreach xc $columns {
        set half [expr {$tap_width / 2.0}]
        lappend sides [list [expr {$xc - $half}] $y0 [expr {$xc + $half}] $y1]
    }
    set tap [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach side $sides {
        paint_box [expr {$kind eq "n" ? "nsd" : "psd"}] {*}$side
        paint_box locali {*}$side
        paint_box metal1 {*}$side
    }

    # contacts stay inside the tap, local interconnect and metal1 by the
    # largest one-sided enclosure, so the ring corners are clean too
    foreach side $sides {
        lassign $side a b c d
        paint_box $tap [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    foreach side $sides {
        lassign $side a b c d
        paint_box viali [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
    }
    return $extent
}
