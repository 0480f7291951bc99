proc snerra::is_pmos {device} {
    return [string match pfet* $device]
}

# A definition drawn by one of the kit's generators, for placing as
# instances later. The generator's own instance is removed again.
proc snerra::device_def {generator args} {
    variable counter
    set name snerra_scratch_[incr counter]
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $def
}

# one finger definition for each device size
proc snerra::finger_cell {device w l} {
    return [device_def sky130_fd_pr__$device w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]
}

# Terminal boxes of a finger definition relative to its origin, measured
# from its paint. The kit's generator moves the gate contact away from
# short channels, so the positions are read back rather than computed.
proc snerra::finger_geometry {def} {
    set here [cellname list self]
    load $def
    select top cell
    lassign [lmap v [box values] {snap_um [magic::i2u $v]}] x0 y0 x1 y1
    set diff [layer_bbox ndiff,pdiff $x0 $y0 $x1 $y1]
    lassign $diff dx0 dy0 dx1 dy1
    set geometry [dict create bbox [list $x0 $y0 $x1 $y1] diff $diff \
        gate [layer_bbox metal1 $x0 $dy1 $x1 $y1] \
        left [layer_bbox metal1 $x0 $dy0 0 $dy1] \
        right [layer_bbox metal1 0 $dy0 $x1 $dy1]]
    load $here
    dict for {part box} $geometry {
        if {[llength $box] != 4} {
            fail device "finger $def has no $part terminal where one was expected"
        }
    }
    return $geometry
}

# finger definitions and their measured geometry for every device size
# in the rows, keyed by {device w l}
proc snerra::finger_defs {rows} {
    set fingers [dict create]
    foreach row $rows {
        foreach unit $row {
            set key [lrange $unit 0 2]
            if {![dict exists $fingers $key]} {
                set def [finger_cell {*}$key]
                dict set fingers $key [dict create def $def geometry [finger_geometry $def]]
            }
        }
    }
    return $fingers
}

proc snerra::place_finger {def name x y} {
    set_box $x $y $x $y
    set use [getcell $def child 0 0]
    select cell $use
    identify $name
    select clear
    return $name
}

proc snerra::shift_box {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}
