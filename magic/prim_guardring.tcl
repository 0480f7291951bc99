# a small mirror of each type inside its own ring
proc draw_group {device x0 ring_kind supply gate drain} {
    set rows [list [list \
        [list $device 2 1 $gate $supply $gate XD${gate}] \
        [list $device 2 1 $gate $supply $drain XO${gate}]]]
    set placement [snerra::place_rows $rows [snerra::finger_defs $rows] $x0 0 {}]
    set routing [snerra::route_rows $placement {} {}]
    set terminals [dict get $routing terminals]
    snerra::label_terminals [dict remove $terminals $supply]

    lassign [dict get $placement box] bx0 by0 bx1 by1
    set bx1 [expr {[dict get $routing xend] + 0.5}]
    snerra::tag_ring $gate $ring_kind [list $bx0 $by0 [dict get $routing xend] $by1]
    set ring [snerra::guardring $ring_kind [list [expr {$bx0 - 1.0}] [expr {$by0 - 1.0}] \
        [expr {$bx1 + 1.0}] [expr {$by1 + 1.0}]] 0.5 $supply]

    # supply track out to the middle of the ring's right side
    lassign [dict get $terminals $supply] x y layer
    set xring [expr {$bx1 + 1.25}]
    snerra::paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$xring + 0.2}] [expr {$y + 0.2}]
    snerra::paint_box via1 [expr {$xring - 0.13}] [expr {$y - 0.13}] [expr {$xring + 0.13}] [expr {$y + 0.13}]
    return [dict create bbox [dict get $ring bbox] \
        terminals [dict merge $terminals [dict get $ring terminals]]]
}

proc draw_cell {} {
    set nmos [draw_group nfet_01v8 0 p VSS GN DN]
    set x1 [lindex [dict get $nmos bbox] 2]
    set pmos [draw_group pfet_01v8 [expr {$x1 + 4.5}] n VDD GP DP]
    lassign [dict get $nmos bbox] ax0 ay0 ax1 ay1
    lassign [dict get $pmos bbox] bx0 by0 bx1 by1
    set bbox [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
        [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
    return [dict create bbox $bbox \
        terminals [dict merge [dict get $nmos terminals] [dict get $pmos terminals]]]
}
