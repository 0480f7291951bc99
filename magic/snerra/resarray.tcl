namespace eval snerra {
    variable res_types {high_po xhigh_po}
    variable res_widths {0.35 0.69 1.41 2.85 5.73}
    # a longer unit is drawn as more units in series
    variable res_lmax 100.0
    variable res_units_max 256
    variable res_dummies_max 8
    # unit spacing of the kit's own multi-unit layout
    variable res_spacing 0.48
}

proc snerra::res_device {type w} {
    variable res_types
    variable res_widths
    if {$type ni $res_types} {
        fail type "'$type' is not one of the poly resistors ([join $res_types {, }])"
    }
    if {![string is double -strict $w] || $w != $w} {
        fail w "must be a number, got '$w'"
    }
    foreach width $res_widths {
        if {abs($w - $width) < 1e-6} {
            return sky130_fd_pr__res_${type}_[string map {. p} [format %.2f $width]]
        }
    }
    fail w "is $w um, not one of the kit's widths for $type ([join $res_widths {, }] um)"
}

# Kit limits of a unit length. The generator draws the body 0.16 um
# shorter than l, and poly.1a needs 0.35 um of it, so the generator's own
# lmin of 0.5 would draw an error and 0.51 is taken. The length must fall
# on the 0.01 um grid so that both ends snap.
proc snerra::check_res_length {device length} {
    variable res_lmax
    set lmin [expr {max([dict get [::sky130::${device}_defaults] lmin], 0.51)}]
    check_number length $length $lmin $res_lmax
    set steps [expr {$length * 100.0}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail length "is $length um, off the 0.01 um grid"
    }
}

proc snerra::res_cell {device w length} {
    return [device_def $device w $w l $length m 1 nx 1 guard 0 full_metal 1 vias 1]
}

# bounding box and end contacts of a unit, measured from its paint
proc snerra::res_geometry {def} {
    set here [cellname list self]
    load $def
    set bbox [layer_bbox xpc,xhrpoly,uhrpoly -1000 -1000 1000 1000]
    if {[llength $bbox] != 4} {
        load $here
        fail w "unit $def has no resistor body where one was expected"
    }
    lassign $bbox x0 y0 x1 y1
    set geometry [dict create bbox $bbox \
        bottom [layer_bbox metal1 $x0 $y0 $x1 0] \
        top [layer_bbox metal1 $x0 0 $x1 $y1]]
    load $here
    dict for {part box} $geometry {
        if {[llength $box] != 4} {
            fail w "unit $def has no $part contact where one was expected"
        }
    }
    return $geometry
}

# Terminal names and connection of each group, in the order the pattern
# first names them.
proc snerra::res_groups {pattern names connect dummy} {
    variable res_units_max
    set row [string map {" " ""} $pattern]
    if {$row eq ""} {
        fail pattern "is empty, it must name at least one group"
    }
    if {![regexp {^[A-Z]+$} $row]} {
        fail pattern "'$pattern' must hold only the letters A to Z, one for each unit"
    }
    if {[string length $row] > $res_units_max} {
        fail pattern "holds [string length $row] units, above the limit of $res_units_max"
    }
    set letters {}
    foreach letter [split $row ""] {
        if {$letter ni $letters} {
            lappend letters $letter
        }
    }

    if {[llength $names] % 2} {
        fail -names "must pair each letter with two terminal names, got '$names'"
    }
    foreach {letter pair} $names {
        if {$letter ni $letters} {
            fail -names "names group '$letter', which the pattern '$pattern' does not hold"
        }
        if {[llength $pair] != 2} {
            fail -names "must give group $letter two terminal names, got '$pair'"
        }
        foreach net $pair {
            check_net -names $net
        }
    }
    if {[llength $connect] % 2} {
        fail -connect "must pair each letter with series or parallel, got '$connect'"
    }
    foreach {letter mode} $connect {
        if {$letter ni $letters} {
            fail -connect "names group '$letter', which the pattern '$pattern' does not hold"
        }
        if {$mode ni {series parallel}} {
            fail -connect "mode '$mode' of group $letter must be series or parallel"
        }
    }
    check_net -dummy $dummy

    set groups [dict create]
    set roles [list dummy $dummy]
    foreach letter $letters {
        if {[llength $names] == 0} {
            set pair [list ${letter}P ${letter}M]
        } elseif {[dict exists $names $letter]} {
            set pair [dict get $names $letter]
        } else {
            fail pattern "'$pattern' holds the letter $letter, which -names does not name"
        }
        set mode series
        if {[dict exists $connect $letter]} {
            set mode [dict get $connect $letter]
        }
        lappend roles "end P of $letter" [lindex $pair 0] "end M of $letter" [lindex $pair 1]
        dict set groups $letter [dict create names $pair mode $mode positions {}]
    }
    check_distinct -names $roles

    set position 0
    foreach letter [split $row ""] {
        set positions [dict get $groups $letter positions]
        dict set groups $letter positions [lappend positions $position]
        incr position
    }
    return $groups
}

# Metal2 spans of each group on each side of the row, as unit positions,
# where start and end stand for the left and right ends of the tracks. A
# series chain joins its units in row order, alternately at the top and
# the bottom. End P is on the bottom track at the left, end M at the right.
proc snerra::res_spans {group} {
    set positions [dict get $group positions]
    set count [llength $positions]
    set first [lindex $positions 0]
    set last [lindex $positions end]
    if {[dict get $group mode] eq "parallel"} {
        return [dict create bottom [list [list start $last]] top [list [list $first end]]]
    }
    set spans [dict create bottom [list [list start $first]] top {}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 ? "bottom" : "top"}]
        dict lappend spans $side [lrange $positions $k [expr {$k + 1}]]
    }
    dict lappend spans [expr {$count % 2 ? "top" : "bottom"}] [list $last end]
    return $spans
}

# Row of unit poly resistors between dummy units, joined into groups by a
# pattern with one letter for each unit, inside a p+ ring.
proc snerra::resarray {type w length pattern dummies args} {
    variable gap
    variable track_pitch
    variable track_width
    variable clearance
    variable tap_width
    variable res_spacing
    variable res_dummies_max

    set options [options $args {-kit sky130A -origin {0 0} -ring 0.5 \
        -names {} -connect {} -dummy VSS -group resarray}]
    set device [res_device $type $w]
    check_res_length $device $length
    check_count dummies $dummies 0 $res_dummies_max
    set dummy [dict get $options -dummy]
    set groups [res_groups $pattern [dict get $options -names] \
        [dict get $options -connect] $dummy]

    set savesnap [snap]
    snap internal
    set def [res_cell $device $w $length]
    set geometry [res_geometry $def]

    # tracks: one for each group on each side that has a span there
    set spans [dict create]
    set tracks [dict create bottom {} top {}]
    dict for {letter group} $groups {
        dict set spans $letter [res_spans $group]
        foreach side {bottom top} {
            if {[llength [dict get $spans $letter $side]]} {
                dict lappend tracks $side $letter
            }
        }
    }

    # row geometry, from the ring's outer corner
    lassign [dict get $options -origin] x0 y0
    set ring [dict get $options -ring]
    set closed [expr {$ring ne "0"}]
    set width [expr {$closed ? $ring : $tap_width}]
    lassign [dict get $geometry bbox] ux0 uy0 ux1 uy1
    lassign [dict get $geometry bottom] - - - bottom_top
    lassign [dict get $geometry top] - top_bottom - -
    set pitch [expr {$ux1 - $ux0 + $res_spacing}]
    set row [concat [lrepeat $dummies {}] [split [string map {" " ""} $pattern] ""] \
        [lrepeat $dummies {}]]
    set count [llength $row]

    set xa [expr {$x0 + $width + $clearance}]
    set ya [expr {$y0 + ($closed ? $width + $clearance : 0.0)}]
    set ybottom [expr {$ya + $track_width / 2.0}]
    set nbottom [llength [dict get $tracks bottom]]
    set xunit [expr {$xa + $gap - $ux0}]
    set yunit [expr {$ybottom + ($nbottom - 1) * $track_pitch + $track_width / 2.0 + $gap - $uy0}]
    set ytop [expr {$yunit + $uy1 + $gap + $track_width / 2.0}]
    set ntop [llength [dict get $tracks top]]
    set xb [expr {$xunit + ($count - 1) * $pitch + $ux1 + $gap}]
    set yb [expr {$ytop + ($ntop - 1) * $track_pitch + $track_width / 2.0}]

    # units, dummies first and last
    set devices {}
    set columns {}
    set index 0
    set number [dict create]
    foreach letter $row {
        set xc [snap_um [expr {$xunit + $index * $pitch}]]
        set prefix [expr {$letter eq "" ? "DUM" : $letter}]
        dict incr number $prefix
        set name X$prefix[dict get $number $prefix]
        if {$letter ne ""} {
            lappend columns $xc
        }
        place_finger $def $name $xc [snap_um $yunit]
        lappend devices $name
        incr index
    }

    # dummies shorted at both ends by metal1 out to the ring
    if {$dummies > 0} {
        set xleft [expr {$x0 + $width / 2.0}]
        set xright [expr {$xb + $clearance + $width / 2.0}]
        set inner_left [expr {[lindex $columns 0] - $pitch}]
        set inner_right [expr {[lindex $columns end] + $pitch}]
        foreach end {bottom top} {
            lassign [dict get $geometry $end] hx0 hy0 hx1 hy1
            set hy0 [expr {$yunit + $hy0}]
            set hy1 [expr {$yunit + $hy1}]
            paint_box metal1 $xleft $hy0 [expr {$inner_left + $hx1}] $hy1
            paint_box metal1 [expr {$inner_right + $hx0}] $hy0 $xright $hy1
        }
    }

    # contacts down or up to the group's track, one metal2 span for each
    # link of the group
    set terminals [dict create]
    foreach side {bottom top} {
        set track 0
        foreach letter [dict get $tracks $side] {
            if {$side eq "bottom"} {
                set yt [expr {$ybottom + ($nbottom - 1 - $track) * $track_pitch}]
            } else {
                set yt [expr {$ytop + $track * $track_pitch}]
            }
            incr track
            lassign [dict get $geometry $side] - hy0 - hy1
            foreach span [dict get $spans $letter $side] {
                set ends {}
                foreach position $span {
                    if {$position eq "start"} {
                        lappend ends [expr {$xa + 0.2}]
                        continue
                    } elseif {$position eq "end"} {
                        lappend ends [expr {$xb - 0.2}]
                        continue
                    }
                    set xc [lindex $columns $position]
                    lappend ends $xc
                    if {$side eq "bottom"} {
                        paint_box metal1 [expr {$xc - 0.13}] [expr {$yt - 0.2}] \
                            [expr {$xc + 0.13}] [expr {$yunit + $hy1}]
                    } else {
                        paint_box metal1 [expr {$xc - 0.13}] [expr {$yunit + $hy0}] \
                            [expr {$xc + 0.13}] [expr {$yt + 0.2}]
                    }
                    paint_box via1 [expr {$xc - 0.13}] [expr {$yt - 0.13}] \
                        [expr {$xc + 0.13}] [expr {$yt + 0.13}]
                }
                lassign $ends lo hi
                paint_box metal2 [expr {$lo - 0.2}] [expr {$yt - $track_width / 2.0}] \
                    [expr {$hi + 0.2}] [expr {$yt + $track_width / 2.0}]
                lassign [dict get $groups $letter names] name_p name_m
                if {[lindex $span 0] eq "start"} {
                    dict set terminals $name_p [list [snap_um [expr {$xa + 0.03}]] [snap_um $yt] metal2]
                }
                if {[lindex $span 1] eq "end"} {
                    dict set terminals $name_m [list [snap_um [expr {$xb - 0.03}]] [snap_um $yt] metal2]
                }
            }
        }
    }

    # ring, or tap columns at both ends when -ring is 0
    set bbox [list $x0 $y0 [expr {$xb + $clearance + $width}] \
        [expr {$yb + ($closed ? $clearance + $width : 0.0)}]]
    set extent [draw_ring p $bbox $width {} $closed]
    lassign $bbox bx0 by0 bx1 by1
    dict set terminals $dummy [list [snap_um [expr {$bx0 + 0.03}]] \
        [snap_um [expr {($by0 + $by1) / 2.0}]] metal1]
    label_terminals $terminals
    set group [tag_ring [dict get $options -group] p [list $xa $ya $xb $yb]]
    snap $savesnap
    return [dict create bbox [lmap v $extent {snap_um $v}] terminals $terminals \
        devices $devices group $group]
}
