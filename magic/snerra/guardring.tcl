# Closed tap ring whose inner edge is the box: p+ in the substrate or
# n+ in an n-well that covers the box.
proc snerra::guardring {kind box width net args} {
    set options [options $args {-kit sky130A -origin {0 0} -ring 0}]
    if {$kind ni {p n}} {
        fail kind "must be p or n, got '$kind'"
    }
    if {[llength $box] != 4} {
        fail box "must be {x0 y0 x1 y1} in um, got '$box'"
    }
    foreach value $box {
        check_number box $value -10000 10000
    }
    lassign $box x0 y0 x1 y1
    if {$x1 - $x0 < 1.0 - 1e-9 || $y1 - $y0 < 1.0 - 1e-9} {
        fail box "is [expr {$x1 - $x0}] by [expr {$y1 - $y0}] um, below the limit of 1 um on each side"
    }
    check_number width $width $snerra::ring_min $snerra::ring_max
    check_net net $net

    set savesnap [snap]
    snap internal
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] \
        [expr {$x1 + $width}] [expr {$y1 + $width}]]
    set extent [draw_ring $kind $outer $width]
    set terminals [dict create $net [list [snap_um [expr {$x0 - $width + 0.03}]] \
        [snap_um [expr {($y0 + $y1) / 2.0}]] metal1]]
    label_terminals $terminals
    snap $savesnap
    return [dict create bbox [lmap v $extent {snap_um $v}] terminals $terminals]
}

