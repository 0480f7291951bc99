namespace eval snerra {
    # capm.11 of Magic's deck: a MIM plate stays 1.34 um from any metal3
    # that is not its own bottom plate, channel tracks included
    variable mim_clear 1.34
    variable mim_ratios_max 8
    variable mim_ratio_max 32
    variable mim_units_max 64
    variable mim_rings_max 2
}

# unit size limits of the kit's MIM generator: wmin wmax lmin lmax
proc snerra::cap_limits {} {
    set defaults [::sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    return [lmap key {wmin wmax lmin lmax} {dict get $defaults $key}]
}

proc snerra::check_cap_size {w l} {
    lassign [cap_limits] wmin wmax lmin lmax
    foreach {argument value low high} [list w $w $wmin $wmax l $l $lmin $lmax] {
        check_number $argument $value $low $high

        # the generator grows the plate by half the size each way from its
        # centre, so an odd count of 5 nm steps is drawn one step larger
        if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
            fail $argument "is $value um, which is not a multiple of the 0.01 um grid"
        }
    }
}

proc snerra::check_ratios {ratios} {
    variable mim_ratios_max
    variable mim_ratio_max
    variable mim_units_max
    if {[llength $ratios] < 1} {
        fail ratios "is empty, it must list the units of each capacitor"
    }
    if {[llength $ratios] > $mim_ratios_max} {
        fail ratios "lists [llength $ratios] capacitors, above the limit of $mim_ratios_max"
    }
    foreach ratio $ratios {
        check_count ratios $ratio 1 $mim_ratio_max
    }
    set total [tcl::mathop::+ {*}$ratios]
    if {$total > $mim_units_max} {
        fail ratios "'$ratios' has $total units, above the limit of $mim_units_max"
    }
    set odd 0
    foreach ratio $ratios {
        incr odd [expr {$ratio % 2}]
    }
    if {$odd > 1} {
        fail ratios "'$ratios' cannot be centred: each unit needs a mirror image through\
            the centre of the grid except the one middle unit, so at most one ratio may be odd"
    }
    return $total
}

# rows of the active grid: the given count, or the largest divisor of the
# total not above its square root
proc snerra::cap_rows {total rows} {
    if {$rows eq ""} {
        set rows 1
        for {set r 1} {$r * $r <= $total} {incr r} {
            if {$total % $r == 0} {
                set rows $r
            }
        }
        return $rows
    }
    check_count -rows $rows 1 $total
    if {$total % $rows} {
        fail -rows "$rows does not divide the $total units into full rows"
    }
    return $rows
}

# Capacitor index of every unit, bottom row first. Each unit and its point
# reflection belong to the same capacitor, so every centroid is the grid
# centre. Pairs are handed out by smooth weighted round robin along a
# snake through the grid, which gives a checkerboard for two equal ratios.
proc snerra::cap_grid {ratios rows} {
    set total [tcl::mathop::+ {*}$ratios]
    set columns [expr {$total / $rows}]
    set grid [lrepeat $rows [lrepeat $columns -1]]
    if {$total % 2} {
        set odd [lsearch -exact [lmap ratio $ratios {expr {$ratio % 2}}] 1]
        lset grid [expr {$rows / 2}] [expr {$columns / 2}] $odd
    }

    set weights [lmap ratio $ratios {expr {$ratio / 2}}]
    set pairs [tcl::mathop::+ {*}$weights]
    set current [lrepeat [llength $ratios] 0]
    for {set r 0} {$r < $rows} {incr r} {
        for {set i 0} {$i < $columns} {incr i} {
            set c [expr {$r % 2 ? $columns - 1 - $i : $i}]
            if {[lindex $grid $r $c] >= 0} continue

            set best 0
            for {set k 0} {$k < [llength $weights]} {incr k} {
                lset current $k [expr {[lindex $current $k] + [lindex $weights $k]}]
                if {[lindex $current $k] > [lindex $current $best]} {
                    set best $k
                }
            }
            lset current $best [expr {[lindex $current $best] - $pairs}]
            lset grid $r $c $best
            lset grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}] $best
        }
    }
    return $grid
}

# Track order in every channel, bottom first, which is also the strap
# order, left first. Each top plate lies between its own bottom plate and
# the dummy net, so that equal capacitors see like neighbours and no two
# top plates run side by side. Without dummies the pairs are mirrored
# instead (b1 t1 t2 b2), which keeps every top plate off the ends.
proc snerra::cap_track_order {tops bottoms dummy rings} {
    set order [expr {$rings > 0 ? [list $dummy] : {}}]
    set i 0
    foreach top $tops bottom $bottoms {
        set pair [expr {$i % 2 ? [list $top $bottom] : [list $bottom $top]}]
        foreach net $pair {
            if {$net ni $order} {
                lappend order $net
            }
        }
        if {$rings > 0} {
            lappend order $dummy
        }
        incr i
    }
    return $order
}

# one net for each capacitor, C1 C2 ... or B1 B2 ... when none are given
proc snerra::cap_nets {option nets count prefix} {
    if {$nets eq ""} {
        for {set i 1} {$i <= $count} {incr i} {
            lappend nets $prefix$i
        }
    }
    if {[llength $nets] != $count} {
        fail $option "must name one net for each of the $count ratios, got '$nets'"
    }
    foreach net $nets {
        check_net $option $net
    }
    return $nets
}

# one unit definition, and its paint relative to the origin
proc snerra::cap_unit {w l} {
    set def [device_def sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    set here [cellname list self]
    load $def
    select top cell
    lassign [lmap v [box values] {snap_um [magic::i2u $v]}] x0 y0 x1 y1
    set plate [layer_bbox mimcap $x0 $y0 $x1 $y1]
    lassign $plate px0 py0 px1 py1
    set geometry [dict create def $def plate $plate \
        bottom [layer_bbox metal3 $x0 $y0 $x1 $y1] \
        top [layer_bbox metal4 $px0 $py0 $px1 $py1] \
        strip [layer_bbox metal4 $px1 $y0 $x1 $y1]]
    load $here
    dict for {part found} $geometry {
        if {$found eq ""} {
            fail w "gives a MIM unit with no $part, which the array cannot route"
        }
    }
    return $geometry
}

proc snerra::paint_via3 {x y} {
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Array of cap_mim_m3_1 units in common centroid, one capacitor for each
# ratio, inside rings of shorted dummy units. Every plate is routed on
# metal4 down to metal3 tracks in a channel below its row, and the tracks
# run across the whole array to metal4 straps on its right.
proc snerra::caparray {w l ratios args} {
    variable mim_clear
    variable mim_rings_max
    variable track_pitch
    variable track_width
    variable strap_gap
    variable strap_pitch
    variable strap_width

    set options [options $args {-kit sky130A -origin {0 0} -names {} -bottoms {} \
        -dummies 1 -dummy VSS -rows {}}]
    check_cap_size $w $l
    set total [check_ratios $ratios]
    set rows [cap_rows $total [dict get $options -rows]]
    set rings [dict get $options -dummies]
    check_count -dummies $rings 0 $mim_rings_max

    set names [cap_nets -names [dict get $options -names] [llength $ratios] C]
    set bottoms [cap_nets -bottoms [dict get $options -bottoms] [llength $ratios] B]
    set dummy [dict get $options -dummy]
    check_net -dummy $dummy
    set roles {}
    foreach top $names {
        lappend roles "top plate [expr {[llength $roles] / 2 + 1}]" $top
    }
    check_distinct -names $roles
    foreach top $names {
        foreach bottom $bottoms {
            check_distinct -names [list "top plate" $top "bottom plate" $bottom]
        }
        if {$rings > 0} {
            check_distinct -names [list "top plate" $top "dummy net" $dummy]
        }
    }

    # grid with the dummy rings
    set active [cap_grid $ratios $rows]
    set columns [expr {$total / $rows}]
    set grid_rows [expr {$rows + 2 * $rings}]
    set grid_columns [expr {$columns + 2 * $rings}]
    set grid {}
    for {set r 0} {$r < $grid_rows} {incr r} {
        set row {}
        for {set c 0} {$c < $grid_columns} {incr c} {
            set inner_row [expr {$r - $rings}]
            set inner_column [expr {$c - $rings}]
            if {$inner_row >= 0 && $inner_row < $rows && $inner_column >= 0 && $inner_column < $columns} {
                lappend row [lindex $active $inner_row $inner_column]
            } else {
                lappend row -1
            }
        }
        lappend grid $row
    }

    set unit [cap_unit $w $l]
    set savesnap [snap]
    snap internal
    lassign [dict get $unit bottom] bx0 by0 bx1 by1
    lassign [dict get $unit plate] px0 py0 px1 py1
    lassign [dict get $unit top] tx0 ty0 tx1 ty1
    lassign [dict get $unit strip] sx0 sy0 sx1 sy1
    set gap_x [expr {$mim_clear - ($px0 - $bx0)}]
    set gap_y [expr {$mim_clear - ($py0 - $by0)}]
    set pitch_x [expr {$bx1 - $bx0 + $gap_x}]
    set order [cap_track_order $names $bottoms $dummy $rings]
    set tracks_height [expr {([llength $order] - 1) * $track_pitch + $track_width}]

    # rows from the bottom, with a channel below each active row
    lassign [dict get $options -origin] x0 y0
    set y $y0
    set row_y {}
    set channels {}
    for {set r 0} {$r < $grid_rows} {incr r} {
        set is_active [expr {$r >= $rings && $r < $rings + $rows}]
        if {$is_active} {
            set below [expr {$r > 0 ? $gap_y : 0.0}]
            lappend channels $r [expr {$y + $below}]
            set y [expr {$y + $below + $tracks_height + $gap_y}]
        } elseif {$r > 0} {
            set y [expr {$y + $gap_y}]
        }
        lappend row_y [expr {$y - $by0}]
        set y [expr {$y + $by1 - $by0}]
    }
    set ytop $y
    set xright [expr {$x0 + $grid_columns * $pitch_x - $gap_x}]
    set xstrap [expr {$xright + $strap_gap}]
    set strap_x {}
    for {set i 0} {$i < [llength $order]} {incr i} {
        lappend strap_x [expr {$xstrap + $i * $strap_pitch + $strap_width / 2.0}]
    }
    set xend [expr {[lindex $strap_x end] + $strap_width / 2.0}]

    # units
    set def [dict get $unit def]
    set instances [dict create]
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            set k [lindex $grid $r $c]
            set prefix [expr {$k < 0 ? "XDUM" : "X[lindex $names $k]_"}]
            dict incr instances $prefix
            place_finger $def $prefix[dict get $instances $prefix] \
                [expr {$x0 + $c * $pitch_x - $bx0}] [lindex $row_y $r]
        }
    }

    # tracks and the plates above them, the order reversed in every
    # other channel to even out the stub lengths
    set track_y [dict create]
    set track_nets [dict create]
    foreach {r ybase} $channels {
        set nets [expr {[dict size $track_y] % 2 ? [lreverse $order] : $order}]
        dict set track_nets $r $nets
        set ylist {}
        for {set i 0} {$i < [llength $order]} {incr i} {
            set yt [expr {$ybase + $i * $track_pitch + $track_width / 2.0}]
            lappend ylist $yt
            paint_box metal3 $x0 [expr {$yt - $track_width / 2.0}] $xend [expr {$yt + $track_width / 2.0}]
        }
        dict set track_y $r $ylist
        set uy [lindex $row_y $r]
        for {set c 0} {$c < $grid_columns} {incr c} {
            set k [lindex $grid $r $c]
            if {$k < 0} continue
            set ux [expr {$x0 + $c * $pitch_x - $bx0}]
            set xt [expr {$ux + ($tx0 + $tx1) / 2.0}]
            set xs [expr {$ux + ($sx0 + $sx1) / 2.0}]
            foreach net [list [lindex $names $k] [lindex $bottoms $k]] \
                    xp [list $xt $xs] plate_y0 [list [expr {$uy + $ty0}] [expr {$uy + $sy0}]] \
                    half [list [expr {$track_width / 2.0}] [expr {($sx1 - $sx0) / 2.0}]] {
                set yt [lindex $ylist [lindex [lsearch -all -exact $nets $net] end]]
                paint_box metal4 [expr {$xp - $half}] [expr {$yt - $track_width / 2.0}] \
                    [expr {$xp + $half}] [expr {$plate_y0 + $track_width}]
                paint_via3 $xp $yt
            }
        }
    }

    # dummies shorted, chained along dummy rows and up dummy columns
    set bridge [expr {$track_width * 2.5}]
    for {set r 0} {$r < $grid_rows} {incr r} {
        set uy [lindex $row_y $r]
        set ym [expr {$uy + ($ty0 + $ty1) / 2.0}]
        set dummy_row [expr {$r < $rings || $r >= $rings + $rows}]
        for {set c 0} {$c < $grid_columns} {incr c} {
            if {[lindex $grid $r $c] >= 0} continue
            set ux [expr {$x0 + $c * $pitch_x - $bx0}]
            paint_box metal4 [expr {$ux + $tx1 - $bridge}] [expr {$ym - $bridge / 2.0}] \
                [expr {$ux + $sx0 + $bridge}] [expr {$ym + $bridge / 2.0}]
            if {$dummy_row && $c + 1 < $grid_columns} {
                paint_box metal4 [expr {$ux + $sx1 - $bridge}] [expr {$ym - $bridge / 2.0}] \
                    [expr {$ux + $pitch_x + $tx0 + $bridge}] [expr {$ym + $bridge / 2.0}]
            }
            set dummy_column [expr {$c < $rings || $c >= $rings + $columns}]
            if {$dummy_column && $r + 1 < $grid_rows} {
                set ynext [lindex $row_y [expr {$r + 1}]]
                paint_box metal4 [expr {$ux + $sx0}] [expr {$uy + $sy1 - $bridge}] \
                    [expr {$ux + $sx1}] [expr {$ynext + $sy0 + $bridge}]
                if {[dict exists $track_y [expr {$r + 1}]]} {
                    foreach net [dict get $track_nets [expr {$r + 1}]] \
                            yt [dict get $track_y [expr {$r + 1}]] {
                        if {$net eq $dummy} {
                            paint_via3 [expr {$ux + ($sx0 + $sx1) / 2.0}] $yt
                        }
                    }
                }
            }
        }
    }

    # straps over every channel
    set ylow [lindex [dict get $track_y [lindex $channels 0]] 0]
    set yhigh [lindex [dict get $track_y [lindex $channels end-1]] end]

    # the straps reach past the top track, so that every label sits on
    # plain metal4 rather than on a via
    set ylabel [expr {$yhigh + $track_width / 2.0 + $strap_width}]
    set terminals [dict create]
    foreach net $order xs $strap_x {
        paint_box metal4 [expr {$xs - $strap_width / 2.0}] [expr {$ylow - $track_width / 2.0}] \
            [expr {$xs + $strap_width / 2.0}] [expr {$ylabel + $strap_width / 2.0}]
        dict for {r ylist} $track_y {
            foreach other [dict get $track_nets $r] yt $ylist {
                if {$other eq $net} {
                    paint_via3 $xs $yt
                }
            }
        }
        dict set terminals $net [list [snap_um $xs] [snap_um $ylabel] metal4]
    }
    label_terminals $terminals
    snap $savesnap

    set names_grid [lmap row $grid {
        lmap k $row {expr {$k < 0 ? $dummy : [lindex $names $k]}}
    }]
    return [dict create bbox [lmap v [list $x0 $y0 $xend $ytop] {snap_um $v}] \
        terminals $terminals grid $names_grid rows $rows columns $columns]
}
