namespace eval snerra {
    variable dtmos_devices {nfet_01v8 nfet_01v8_lvt}
    variable dtmos_wmin 1.0
    variable dtmos_wmax 20.0
    variable dtmos_lmin 0.5
    variable dtmos_lmax 4.0
    variable dtmos_units_max 64

    # across the deep n-well edge (nwell.5a) and between wells (dnwell.3)
    variable dnwell_outside 0.4
    variable dnwell_inside 1.03
    variable dnwell_space 6.3
    variable ptap_gap 0.2
    variable unit_space 0.27
    variable well_clear 1.0

    # channels between rows of units, and margins to the tap frame: a
    # source track at one end of an odd count of rows needs the wider one
    variable channel 0.6
    variable margin_node 0.43
    variable margin_source 0.7
    variable margin_side 0.43
}

# the layer between an outer and an inner box
proc snerra::paint_frame {layer outer inner} {
    lassign $outer x0 y0 x1 y1
    lassign $inner ix0 iy0 ix1 iy1
    paint_box $layer $x0 $y0 $x1 $iy0
    paint_box $layer $x0 $iy1 $x1 $y1
    paint_box $layer $x0 $y0 $ix0 $y1
    paint_box $layer $ix1 $y0 $x1 $y1
}

# one shared-source unit: two fingers of w around one source, drains
# outside, gate contacts on top or at the bottom
proc snerra::unit_cell {device w l side} {
    set top [expr {$side eq "top"}]
    return [device_def sky130_fd_pr__$device w $w l $l nf 2 m 1 \
        guard 0 topc $top botc [expr {!$top}] full_metal 1 viasrc 100 viadrn 100 viagate 100]
}

# terminal boxes of a unit relative to its origin, read from its paint
proc snerra::unit_geometry {def side} {
    set here [cellname list self]
    load $def
    select top cell
    lassign [lmap v [box values] {snap_um [magic::i2u $v]}] x0 y0 x1 y1
    set diff [layer_bbox ndiff $x0 $y0 $x1 $y1]
    lassign $diff dx0 dy0 dx1 dy1
    set xm [expr {($dx0 + $dx1) / 2.0}]
    if {$side eq "top"} {
        set gate [layer_bbox metal1 $x0 $dy1 $x1 $y1]
    } else {
        set gate [layer_bbox metal1 $x0 $y0 $x1 $dy0]
    }
    set geometry [dict create bbox [list $x0 $y0 $x1 $y1] diff $diff gate $gate \
        source [layer_bbox metal1 [expr {$xm - 0.13}] $dy0 [expr {$xm + 0.13}] $dy1] \
        left [layer_bbox metal1 $x0 $dy0 [expr {$xm - 0.13}] $dy1] \
        right [layer_bbox metal1 [expr {$xm + 0.13}] $dy0 $x1 $dy1]]
    load $here
    dict for {part box} $geometry {
        if {[llength $box] != 4} {
            fail device "unit $def has no $part terminal where one was expected"
        }
    }
    return $geometry
}

# Rows of one well from the bottom, each {y side track}: y of the row's
# lower edge and the y of its source track, both above the deep n-well's
# lower edge. Rows alternate the side of their gate contacts, the first
# at the bottom unless first is 1, so gate bars meet in one channel and
# sources in the next. The rows lie symmetric about the middle of the well.
proc snerra::well_plan {unit_width unit_height columns rows {first 0}} {
    variable dnwell_inside
    variable ptap_gap
    variable tap_width
    variable unit_space
    variable channel
    variable margin_node
    variable margin_source
    variable margin_side

    set frame [expr {$dnwell_inside + $ptap_gap + $tap_width}]
    set margin [expr {$rows % 2 || $first ? $margin_source : $margin_node}]
    set y [expr {$frame + $margin}]
    set plan {}
    for {set r 0} {$r < $rows} {incr r} {
        set side [expr {($r + $first) % 2 ? "top" : "bottom"}]
        set top [expr {$y + $unit_height}]
        if {$side eq "top" && $r == 0} {
            set track [expr {$y - 0.25}]
        } elseif {$side eq "top"} {
            set track [expr {$y - $channel / 2.0}]
        } elseif {$r == $rows - 1} {
            set track [expr {$top + 0.25}]
        } else {
            set track [expr {$top + $channel / 2.0}]
        }
        lappend plan [list $y $side $track]
        set y [expr {$top + $channel}]
    }
    set pitch [expr {$unit_width + $unit_space}]
    return [dict create rows $plan frame $frame pitch $pitch \
        row_pitch [expr {$unit_height + $channel}] \
        xunits [expr {$frame + $margin_side}] \
        width [expr {2 * ($frame + $margin_side) + $columns * $pitch - $unit_space}] \
        height [expr {$y - $channel + $margin + $frame}]]
}

# Places of D1 as {well column row}, well 1 or 2 of the two X wells:
# pairs point-symmetric about the array centre, nearest to it first. An
# odd count starts with one unit in the first X well and two in one
# column of the second, on the rows next to the first's. Returns the
# places and the distance between the X well centres, at least the given
# one, that puts the centroid of D1 on the centre in x.
proc snerra::dtmos_places {units columns rows pitch least} {
    set places {}
    set distance $least
    set middle [expr {($columns - 1) / 2.0}]
    if {$units % 2} {
        set row [expr {$rows / 2}]
        set best {}
        for {set a 0} {$a < $columns} {incr a} {
            for {set b 0} {$b < $columns} {incr b} {
                set span [expr {-2.0 * (($a - $middle) + 2 * ($b - $middle)) * $pitch}]
                if {$span >= $least - 1e-9 && ($best eq "" || $span < [lindex $best 0] - 1e-9)} {
                    set best [list $span $a $b]
                }
            }
        }
        if {$best eq ""} {
            fail -rows "leave $columns columns in each well, too few to centre an odd D1 of $units units"
        }
        lassign $best distance a b
        set below [expr {$rows % 2 ? $row + 1 : $row}]
        lappend places [list 1 $a $row] [list 2 $b $below] [list 2 $b [expr {$row - 1}]]
    }

    set free {}
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set dx [expr {$columns - 1 - $c}]
            set dy [expr {$r - ($rows - 1) / 2.0}]
            lappend free [list [expr {$dx * $dx + $dy * $dy}] $c $r]
        }
    }
    foreach spot [lsort -real -index 0 $free] {
        if {[llength $places] >= $units} break
        lassign $spot - c r
        set mate [list 2 [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}]]
        if {[list 1 $c $r] in $places || $mate in $places} continue
        lappend places [list 1 $c $r] $mate
    }
    if {[llength $places] < $units} {
        fail units1 "is $units, but only [llength $places] places of the X wells can be centred"
    }
    return [list $places $distance]
}

# channel centre of each row above the middle of its well
proc snerra::channel_offsets {plan cells} {
    set offsets {}
    foreach row [dict get $plan rows] {
        lassign $row y side
        set g [lindex [dict get $cells $side] 1]
        lassign [dict get $g bbox] - by0
        lassign [dict get $g diff] - dy0 - dy1
        lappend offsets [expr {$y + ($dy0 + $dy1) / 2.0 - $by0 - [dict get $plan height] / 2.0}]
    }
    return $offsets
}

# One well with its deep n-well's lower left corner at x0 y0: the n-well
# ring that contacts the deep n-well, the p+ ring of the p-well inside it,
# one metal1 frame over both, and the rows of units. Gate, drains and
# both rings are the node in metal1. An active unit's source goes to a
# metal2 track that leaves the well on the right and drops onto the
# metal1 of a substrate tap at xexit. cells lists {def geometry} for
# each side, and kinds and names give each place, row by row.
proc snerra::dtmos_well {x0 y0 plan cells columns kinds names xexit} {
    variable track_width
    variable tap_width
    variable dnwell_outside
    variable dnwell_inside
    variable ptap_gap

    set width [dict get $plan width]
    set height [dict get $plan height]
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y0 + $height}]
    paint_box dnwell $x0 $y0 $x1 $y1
    set wx0 [expr {$x0 - $dnwell_outside}]
    set wy0 [expr {$y0 - $dnwell_outside}]
    set wx1 [expr {$x1 + $dnwell_outside}]
    set wy1 [expr {$y1 + $dnwell_outside}]
    set hx0 [expr {$x0 + $dnwell_inside}]
    set hy0 [expr {$y0 + $dnwell_inside}]
    set hx1 [expr {$x1 - $dnwell_inside}]
    set hy1 [expr {$y1 - $dnwell_inside}]
    paint_frame nwell [list $wx0 $wy0 $wx1 $wy1] [list $hx0 $hy0 $hx1 $hy1]
    draw_ring n [list $x0 $y0 $x1 $y1] $tap_width {} 1 0
    draw_ring p [list [expr {$hx0 + $ptap_gap}] [expr {$hy0 + $ptap_gap}] \
        [expr {$hx1 - $ptap_gap}] [expr {$hy1 - $ptap_gap}]] $tap_width

    set frame [dict get $plan frame]
    set fx0 [expr {$x0 + $frame}]
    set fy0 [expr {$y0 + $frame}]
    set fx1 [expr {$x1 - $frame}]
    set fy1 [expr {$y1 - $frame}]
    paint_frame metal1 [list $x0 $y0 $x1 $y1] [list $fx0 $fy0 $fx1 $fy1]

    set pitch [dict get $plan pitch]
    set rows [dict get $plan rows]
    set last [expr {[llength $rows] - 1}]
    set tracks [dict create]
    set r 0
    foreach row $rows {
        lassign $row yrow side track
        lassign [dict get $cells $side] def g
        lassign [dict get $g bbox] bx0 by0
        set yc [expr {$y0 + $yrow - $by0}]
        set yt [expr {$y0 + $track}]
        lassign [shift_box [dict get $g gate] 0 $yc] - gy0 - gy1

        # gate bars of the row joined, and to the frame or the facing row
        paint_box metal1 $fx0 $gy0 $fx1 $gy1
        if {$side eq "bottom" && $r == 0} {
            paint_box metal1 $fx0 $fy0 $fx1 $gy1
        }
        if {$side eq "top" && $r == $last} {
            paint_box metal1 $fx0 $gy0 $fx1 $fy1
        }
        if {$side eq "bottom" && $r > 0} {
            paint_box metal1 $fx0 $below $fx1 $gy1
        }
        set below $gy0

        for {set c 0} {$c < $columns} {incr c} {
            set index [expr {$r * $columns + $c}]
            set xc [expr {$x0 + [dict get $plan xunits] + $c * $pitch - $bx0}]
            place_finger $def [lindex $names $index] $xc $yc
            lassign [shift_box [dict get $g source] $xc $yc] source0 sy0 source1 sy1
            lassign [shift_box [dict get $g left] $xc $yc] left0 dy0 left1 dy1
            lassign [shift_box [dict get $g right] $xc $yc] right0 - right1 -

            # drains to the gate bar
            if {$side eq "top"} {
                paint_box metal1 $left0 $dy1 $left1 $gy1
                paint_box metal1 $right0 $dy1 $right1 $gy1
            } else {
                paint_box metal1 $left0 $gy0 $left1 $dy0
                paint_box metal1 $right0 $gy0 $right1 $dy0
            }

            # a dummy's source to the gate bar, an active one to its track
            set xs [expr {($source0 + $source1) / 2.0}]
            if {[lindex $kinds $index] eq "dummy"} {
                if {$side eq "top"} {
                    paint_box metal1 $source0 $sy1 $source1 $gy1
                } else {
                    paint_box metal1 $source0 $gy0 $source1 $sy0
                }
                continue
            }
            if {$side eq "top"} {
                paint_box metal1 $source0 [expr {$yt - 0.2}] $source1 $sy0
            } else {
                paint_box metal1 $source0 $sy1 $source1 [expr {$yt + 0.2}]
            }
            paint_box metal1 [expr {$xs - 0.13}] [expr {$yt - 0.2}] [expr {$xs + 0.13}] [expr {$yt + 0.2}]
            paint_box via1 [expr {$xs - 0.13}] [expr {$yt - 0.13}] [expr {$xs + 0.13}] [expr {$yt + 0.13}]
            dict lappend tracks $yt $xs
        }
        incr r
    }

    dict for {yt xs} $tracks {
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        paint_box metal2 $lo [expr {$yt - $track_width / 2.0}] \
            [expr {$xexit + 0.2}] [expr {$yt + $track_width / 2.0}]
        paint_box via1 [expr {$xexit - 0.13}] [expr {$yt - 0.13}] \
            [expr {$xexit + 0.13}] [expr {$yt + 0.13}]
    }
    return [list $fx0 $fy0 $fx1 $fy1]
}

# The reference elements D1 (units1) and D2 (units2) of a current-summing
# bandgap, with dummies on D1's node filling the X wells. Every unit is
# nf = 2 of finger width w around one shared source.
proc snerra::dtmos {device w l units1 units2 args} {
    variable dtmos_devices
    variable dtmos_units_max
    variable dnwell_space
    variable dnwell_outside
    variable well_clear
    set options [options $args {-kit sky130A -origin {0 0} -ring 0.6 -rows 2 \
        -nodes {X D2} -source VSS -group dtmos}]
    if {$device ni $dtmos_devices} {
        fail device "'$device' is not a DTMOS element device ([join $dtmos_devices {, }])"
    }
    lassign [device_limits $device] - - lmin
    check_number w $w $snerra::dtmos_wmin $snerra::dtmos_wmax
    check_number l $l [expr {max($lmin, $snerra::dtmos_lmin)}] $snerra::dtmos_lmax
    check_count units1 $units1 2 $dtmos_units_max
    check_count units2 $units2 2 $dtmos_units_max
    if {$units2 % 2} {
        fail units2 "is $units2, odd, so D2 cannot fill its two wells equally"
    }
    if {$units1 > $units2} {
        fail units1 "is $units1, above units2 ($units2), so D1 does not fit in wells the size of D2's"
    }
    set ring [dict get $options -ring]
    check_number -ring $ring $snerra::ring_min $snerra::ring_max
    set rows [dict get $options -rows]
    check_count -rows $rows 1 8
    set half [expr {$units2 / 2}]
    if {$half % $rows} {
        fail -rows "$rows cannot share the $half units of each well equally"
    }
    if {$units1 % 2 && $rows < 2} {
        fail -rows "is $rows, but an odd D1 needs at least 2 rows to be centred"
    }
    set nodes [dict get $options -nodes]
    if {[llength $nodes] != 2} {
        fail -nodes "must name the two element nodes, got '$nodes'"
    }
    lassign $nodes node1 node2
    set source [dict get $options -source]
    check_net -nodes $node1
    check_net -nodes $node2
    check_net -source $source
    check_distinct -nodes [list "D1 node" $node1 "D2 node" $node2 source $source]
    set columns [expr {$half / $rows}]

    # unit definitions and the plan of one well
    set cells [dict create]
    foreach side {top bottom} {
        set def [unit_cell $device $w $l $side]
        dict set cells $side [list $def [unit_geometry $def $side]]
    }
    lassign [dict get [lindex [dict get $cells top] 1] bbox] ux0 uy0 ux1 uy1
    set plan [well_plan [expr {$ux1 - $ux0}] [expr {$uy1 - $uy0}] $columns $rows]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set frame [dict get $plan frame]
    set reach [expr {min($width, $height) / 2.0 - $frame}]
    if {$reach > $snerra::tap_reach + 1e-9} {
        fail -rows "is $rows, which leaves the middle of each well [format %.3f $reach] um\
            from its p+ ring, beyond the latch-up reach of $snerra::tap_reach um"
    }
    set least [expr {$width + $dnwell_space}]
    lassign [dtmos_places $units1 $columns $rows [dict get $plan pitch] $least] places distance

    # An odd row count gives a row and its mirror row the same gate side,
    # so the second X well and the second D2 well take the other side
    # first, and every pair's channels stay point-symmetric. The X wells
    # move apart in y until the first three units of an odd D1 balance.
    set plans [list $plan $plan $plan $plan]
    if {$rows % 2} {
        set other [well_plan [expr {$ux1 - $ux0}] [expr {$uy1 - $uy0}] $columns $rows 1]
        set plans [list $plan $plan $other $other]
    }
    set shift 0.0
    if {$units1 % 2} {
        set first [channel_offsets $plan $cells]
        set second [channel_offsets [lindex $plans 2] $cells]
        lassign $places a b c
        set shift [expr {[lindex $first [lindex $a 2]] + [lindex $second [lindex $b 2]] \
            + [lindex $second [lindex $c 2]]}]
    }

    # four wells in a row, D2 X X D2, inside a substrate ring with a tap
    # column in each gap
    lassign [dict get $options -origin] ox oy
    set margin [expr {$ring + $well_clear + $dnwell_outside}]
    set xw [list [expr {$ox + $margin}]]
    lappend xw [expr {[lindex $xw 0] + $least}]
    lappend xw [expr {[lindex $xw 1] + $distance}]
    lappend xw [expr {[lindex $xw 2] + $least}]
    set yw [expr {$oy + $margin + abs($shift)}]
    set yws [list $yw [expr {$yw + $shift}] [expr {$yw - $shift}] $yw]
    set outer [list $ox $oy [expr {[lindex $xw 3] + $width + $margin}] \
        [expr {$yw + abs($shift) + $height + $margin}]]
    set columns_x {}
    foreach a [lrange $xw 0 2] b [lrange $xw 1 3] {
        lappend columns_x [expr {($a + $width + $b) / 2.0}]
    }
    set extent [draw_ring p $outer $ring $columns_x]
    set exits [concat $columns_x [list [expr {[lindex $outer 2] - $ring / 2.0}]]]

    set devices {}
    set wells {}
    set groups {}
    set dummies 0
    set count1 0
    set count2 0
    foreach well {1 2 3 4} x $xw y $yws xexit $exits plan $plans {
        set node [expr {$well in {2 3} ? $node1 : $node2}]
        set kinds {}
        set names {}
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {$node eq $node2} {
                    lappend kinds active
                    lappend names XD2_[incr count2]
                } elseif {[list [expr {$well - 1}] $c $r] in $places} {
                    lappend kinds active
                    lappend names XD1_[incr count1]
                } else {
                    lappend kinds dummy
                    lappend names XDX_[incr dummies]
                }
            }
        }
        set inner [dtmos_well $x $y $plan $cells $columns $kinds $names $xexit]
        lappend devices {*}$names
        set box [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
        lappend wells [dict create node $node box [lmap v $box {snap_um $v}] \
            area [snap_um [expr {$width * $height}]] \
            perimeter [snap_um [expr {2 * ($width + $height)}]]]
        foreach kind {p n} {
            lappend groups [tag_ring [dict get $options -group]_w${well}$kind $kind $inner]
        }
    }
    lassign $outer rx0 ry0 rx1 ry1
    lappend groups [tag_ring [dict get $options -group] p \
        [list [expr {$rx0 + $ring + $well_clear}] [expr {$ry0 + $ring + $well_clear}] \
            [expr {$rx1 - $ring - $well_clear}] [expr {$ry1 - $ring - $well_clear}]]]

    # node risers from each well's frame to a metal3 bus above the ring
    set ybus [dict create $node1 [expr {$ry1 + 1.0}] $node2 [expr {$ry1 + 2.2}]]
    set spans [dict create]
    foreach well $wells x $xw y $yws {
        set node [dict get $well node]
        set xr [expr {$x + $width / 2.0}]
        set yr [expr {$y + $height - 0.9}]
        set yb [dict get $ybus $node]
        paint_box via1 [expr {$xr - 0.13}] [expr {$yr - 0.13}] [expr {$xr + 0.13}] [expr {$yr + 0.13}]
        paint_box metal2 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] [expr {$yb + 0.3}]
        paint_box via2 [expr {$xr - 0.14}] [expr {$yb - 0.14}] [expr {$xr + 0.14}] [expr {$yb + 0.14}]
        dict lappend spans $node $xr
    }
    set terminals [dict create]
    dict for {node xs} $spans {
        set yb [dict get $ybus $node]
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        paint_box metal3 $lo [expr {$yb - 0.3}] $hi [expr {$yb + 0.3}]
        dict set terminals $node [list [snap_um [expr {$lo + 0.05}]] [snap_um $yb] metal3]
    }
    dict set terminals $source [list [snap_um [expr {$rx0 + 0.03}]] \
        [snap_um [expr {($ry0 + $ry1) / 2.0}]] metal1]
    label_terminals $terminals

    set totals [dict create]
    foreach well $wells {
        set node [dict get $well node]
        foreach key {area perimeter} {
            set sum [expr {[dict get $well $key] + ([dict exists $totals $node $key] ? [dict get $totals $node $key] : 0)}]
            dict set totals $node $key [snap_um $sum]
        }
    }
    lassign $extent ex0 ey0 ex1 ey1
    set bbox [list $ex0 $ey0 $ex1 [expr {[dict get $ybus $node2] + 0.3}]]
    return [dict create bbox [lmap v $bbox {snap_um $v}] terminals $terminals devices $devices \
        wells $wells nodes $totals groups $groups places $places shift [snap_um $shift]]
}
