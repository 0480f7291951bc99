proc snerra::snap_um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc snerra::set_box {x0 y0 x1 y1} {
    box {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum [snap_um $v]}]
}

proc snerra::paint_box {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

# bounding box in um of the given layers inside an area of the edit cell,
# or nothing when the area holds none of them
proc snerra::layer_bbox {layers x0 y0 x1 y1} {
    select clear
    set_box $x0 $y0 $x1 $y1
    select area $layers
    set found [expr {[llength [lindex [what -list] 0]] > 0}]
    set bbox [lmap v [select bbox] {snap_um [magic::i2u $v]}]
    select clear
    return [expr {$found ? $bbox : {}}]
}

proc snerra::label_terminals {terminals} {
    dict for {net place} $terminals {
        lassign $place x y layer
        set_box $x $y $x $y
        label $net c $layer
        port make
    }
}
