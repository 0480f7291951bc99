# Finger indices before which a tap column goes, the row's length
# included, so that every diffusion lies within the latch-up reach of a tap
# (LU.2, LU.3). left and right are the gaps from the outer fingers to the
# ring or end columns. The fewest point-symmetric columns are taken.
proc snerra::tap_positions {row fingers left right} {
    variable gap
    variable tap_clear
    variable tap_reach
    set count [llength $row]
    lassign [dict get $fingers [lrange [lindex $row 0] 0 2] geometry diff] dx0 - dx1
    set width [expr {$dx1 - $dx0}]
    for {set runs 1} {$runs <= $count} {incr runs} {
        set inner {}
        for {set i 1} {$i < $runs} {incr i} {
            if {2 * $i <= $runs} {
                set index [expr {int(floor(double($i) * $count / $runs + 0.5))}]
            } else {
                set index [expr {$count - int(floor(double($runs - $i) * $count / $runs + 0.5))}]
            }
            if {$index > 0 && $index < $count && $index ni $inner} {
                lappend inner $index
            }
        }
        foreach taps [list $inner [concat 0 $inner $count]] {
            set bounds [lsort -integer -unique [concat 0 $taps $count]]
            set reached 1
            foreach a [lrange $bounds 0 end-1] b [lrange $bounds 1 end] {
                if {$a == $b} continue
                set span [expr {($b - $a) * ($width + $gap) - $gap}]
                set near_left [expr {$a == 0 && 0 ni $taps ? $left : $tap_clear}]
                set near_right [expr {$b == $count && $count ni $taps ? $right : $tap_clear}]
                if {($near_left + $span + $near_right) / 2.0 > $tap_reach} {
                    set reached 0
                }
            }
            if {$reached} {
                return $taps
            }
        }
    }
    fail l "leaves a finger of [format %.2f $width] um of diffusion beyond the latch-up reach of its taps"
}

# nets with more than one track, which route_rows straps in metal3
proc snerra::strapped_nets {rows body} {
    set tracks [dict create]
    foreach row $rows {
        set keys {}
        foreach unit $row {
            lassign $unit - - - gate source drain
            lappend keys [list $source diff] [list $drain diff] [list $gate gate]
        }
        foreach key [lsort -unique $keys] {
            dict incr tracks [lindex $key 0]
        }
    }
    return [lsort [dict keys [dict filter $tracks script {net count} {
        expr {$count > 1 && $net ne $body}
    }]]]
}

proc snerra::unique_nets {units fields} {
    set nets {}
    foreach unit $units {
        foreach field $fields {
            set net [dict get $unit $field]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# centre of a tap column that starts clear of x, and the x clear after it
proc snerra::tap_column {x} {
    variable tap_width
    variable tap_clear
    return [list [expr {$x + $tap_clear + $tap_width / 2.0}] [expr {$x + 2 * $tap_clear + $tap_width}]]
}

# Places rows of single-finger devices, bottom row first, and returns
# where every finger, terminal, track and tap column lies. Nothing is
# routed here.
# rows: one list per row of {device w l gate source drain name}
# fingers: their definitions, from finger_defs
# taps: finger indices before which a tap column is left free
proc snerra::place_rows {rows fingers x0 y0 taps} {
    variable gap
    variable track_pitch

    set savesnap [snap]
    snap internal
    set units {}
    set row_list {}
    set tap_x {}
    set xright $x0
    set ybase $y0
    set row_index 0
    foreach row $rows {
        set placed {}
        foreach unit $row {
            lassign $unit device w l gate source drain name
            lappend placed [dict create key [list $device $w $l] gate $gate \
                source $source drain $drain name $name]
        }
        set diff_nets [unique_nets $placed {source drain}]
        set gate_nets [unique_nets $placed gate]

        # the tallest finger sets the row, the others are centred on it
        set height 0.0
        foreach unit $placed {
            lassign [dict get $fingers [dict get $unit key] geometry diff] - dy0 - dy1
            set height [expr {max($height, $dy1 - $dy0)}]
        }
        set ydiff [expr {$ybase + [llength $diff_nets] * $track_pitch + 0.6}]
        set ycentre [expr {$ydiff + $height / 2.0}]

        set x $x0
        set index 0
        set count [llength $placed]
        set row_taps {}
        set pad_top $ycentre
        foreach unit $placed {
            if {$index in $taps} {
                lassign [tap_column $x] centre x
                lappend row_taps $centre
            }
            set g [dict get $fingers [dict get $unit key] geometry]
            lassign [dict get $g diff] dx0 dy0 dx1 dy1
            set xc [snap_um [expr {$x - $dx0}]]
            set yc [snap_um [expr {$ycentre - ($dy0 + $dy1) / 2.0}]]
            place_finger [dict get $fingers [dict get $unit key] def] [dict get $unit name] $xc $yc

            # mirrored halves keep the current direction point-symmetric
            set flip [expr {$index >= $count / 2.0}]
            dict set unit row $row_index
            dict set unit left_net [dict get $unit [expr {$flip ? "drain" : "source"}]]
            dict set unit right_net [dict get $unit [expr {$flip ? "source" : "drain"}]]
            foreach part {diff gate left right} {
                dict set unit ${part}_box [shift_box [dict get $g $part] $xc $yc]
            }
            set pad_top [expr {max($pad_top, [lindex [dict get $unit gate_box] 3])}]
            lappend units $unit
            set x [expr {$x + $dx1 - $dx0 + $gap}]
            incr index
        }
        if {$count in $taps} {
            lassign [tap_column [expr {$x - $gap}]] centre x
            lappend row_taps $centre
            set x [expr {$x + $gap}]
        }
        set xright [expr {max($xright, $x - $gap)}]
        if {$row_index == 0} {
            set tap_x $row_taps
        } elseif {$row_taps ne $tap_x} {
            snap $savesnap
            fail rows "need equal columns in every row where tap columns are drawn"
        }

        set ygate [expr {$pad_top + 0.4}]
        lappend row_list [dict create ybase $ybase ygate $ygate \
            diff_nets $diff_nets gate_nets $gate_nets]
        set ybase [expr {$ygate + [llength $gate_nets] * $track_pitch + 0.4}]
        incr row_index
    }
    snap $savesnap
    return [dict create units $units rows $row_list tap_x $tap_x \
        box [list $x0 $y0 $xright [expr {$ybase - 0.4}]]]
}

# Routes placed rows. Source and drain nets get metal2 tracks below their
# row and gate nets above it. A net with more than one track gets a metal3
# strap on the right, except the body net, which joins the metal1 of a
# ring or tap column at x = join through via1 on each of its tracks.
proc snerra::route_rows {placement body join} {
    variable track_pitch
    variable track_width
    variable strap_gap
    variable strap_pitch
    variable strap_width

    set savesnap [snap]
    snap internal
    set rows [dict get $placement rows]
    set tracks [dict create]
    foreach unit [dict get $placement units] {
        set row [lindex $rows [dict get $unit row]]

        # source and drain columns down to their tracks
        foreach side {left right} {
            set net [dict get $unit ${side}_net]
            lassign [dict get $unit ${side}_box] cx0 - cx1 cy1
            set xcol [expr {($cx0 + $cx1) / 2.0}]
            set track [lsearch -exact [dict get $row diff_nets] $net]
            set yt [expr {[dict get $row ybase] + $track * $track_pitch + $track_width / 2.0}]
            paint_box metal1 $cx0 [expr {$yt - 0.2}] $cx1 $cy1
            paint_box metal1 [expr {$xcol - 0.13}] [expr {$yt - 0.2}] \
                [expr {$xcol + 0.13}] [expr {$yt + 0.2}]
            paint_box via1 [expr {$xcol - 0.13}] [expr {$yt - 0.13}] \
                [expr {$xcol + 0.13}] [expr {$yt + 0.13}]
            dict lappend tracks $net [list $yt $xcol]
        }

        # gate contact up to its track
        set net [dict get $unit gate]
        lassign [dict get $unit gate_box] gx0 gy0 gx1 gy1
        set xc [expr {($gx0 + $gx1) / 2.0}]
        set track [lsearch -exact [dict get $row gate_nets] $net]
        set yt [expr {[dict get $row ygate] + $track * $track_pitch + $track_width / 2.0}]
        paint_box metal1 [expr {$xc - 0.13}] [expr {($gy0 + $gy1) / 2.0}] \
            [expr {$xc + 0.13}] [expr {$yt + 0.2}]
        paint_box via1 [expr {$xc - 0.13}] [expr {$yt - 0.13}] \
            [expr {$xc + 0.13}] [expr {$yt + 0.13}]
        dict lappend tracks $net [list $yt $xc]
    }

    # one metal2 segment for each net on each track
    lassign [dict get $placement box] - - xright
    set xstrap [expr {$xright + $strap_gap}]
    set straps 0
    set terminals [dict create]
    foreach net [lsort [dict keys $tracks]] {
        set spans [dict create]
        foreach point [dict get $tracks $net] {
            lassign $point yt xp
            if {[dict exists $spans $yt]} {
                lassign [dict get $spans $yt] lo hi
                dict set spans $yt [list [expr {min($lo, $xp)}] [expr {max($hi, $xp)}]]
            } else {
                dict set spans $yt [list $xp $xp]
            }
        }
        set to_join [expr {$net eq $body && $join ne ""}]
        set strapped [expr {!$to_join && [dict size $spans] > 1}]
        if {$strapped} {
            set xs [expr {$xstrap + $straps * $strap_pitch + $strap_width / 2.0}]
            incr straps
        }
        set ylist [lsort -real [dict keys $spans]]
        dict for {yt span} $spans {
            lassign $span lo hi
            set lo [expr {$lo - 0.2}]
            set hi [expr {$hi + 0.2}]
            if {$to_join} {
                set lo [expr {$join - 0.2}]
                paint_box via1 [expr {$join - 0.13}] [expr {$yt - 0.13}] \
                    [expr {$join + 0.13}] [expr {$yt + 0.13}]
            }
            if {$strapped} {
                set hi [expr {$xs + 0.2}]
                paint_box via2 [expr {$xs - 0.14}] [expr {$yt - 0.14}] \
                    [expr {$xs + 0.14}] [expr {$yt + 0.14}]
            }
            paint_box metal2 $lo [expr {$yt - $track_width / 2.0}] $hi [expr {$yt + $track_width / 2.0}]
        }
        if {$strapped} {
            paint_box metal3 [expr {$xs - $strap_width / 2.0}] [expr {[lindex $ylist 0] - 0.2}] \
                [expr {$xs + $strap_width / 2.0}] [expr {[lindex $ylist end] + 0.2}]
            dict set terminals $net [list [snap_um $xs] [snap_um [expr {[lindex $ylist end] + 0.17}]] metal3]
        } else {
            set yt [lindex $ylist 0]
            lassign [dict get $spans $yt] lo hi
            dict set terminals $net [list [snap_um [expr {$hi + 0.17}]] [snap_um $yt] metal2]
        }
    }
    snap $savesnap
    set xend [expr {$straps > 0 ? $xstrap + $straps * $strap_pitch : $xright}]
    return [dict create terminals $terminals xend $xend]
}

# Adds the shorted dummy fingers at both row ends, then places and routes
# the array inside a ring, or between two tap columns when -ring is 0.
proc snerra::draw_array {unit_rows device w l body dummies options} {
    variable clearance
    variable tap_width
    variable strap_gap
    variable strap_pitch

    set layout_rows {}
    set n 0
    foreach row $unit_rows {
        set left {}
        set right {}
        for {set i 0} {$i < $dummies} {incr i} {
            lappend left [list $device $w $l $body $body $body XDUM[incr n]]
        }
        for {set i 0} {$i < $dummies} {incr i} {
            lappend right [list $device $w $l $body $body $body XDUM[incr n]]
        }
        lappend layout_rows [concat $left $row $right]
    }

    lassign [dict get $options -origin] x0 y0
    set ring [dict get $options -ring]
    set closed [expr {$ring ne "0"}]
    set width [expr {$closed ? $ring : $tap_width}]
    set kind [expr {[is_pmos $device] ? "n" : "p"}]
    set margin_x [expr {$clearance + $width + 0.5}]
    set margin_y [expr {$closed ? $clearance + $width : 0.0}]

    set fingers [finger_defs $layout_rows]
    set straps [llength [strapped_nets $layout_rows $body]]
    set right [expr {$margin_x - $width + ($straps > 0 ? $strap_gap + $straps * $strap_pitch : 0.0)}]
    set taps [tap_positions [lindex $layout_rows 0] $fingers [expr {$margin_x - $width}] $right]
    set placement [place_rows $layout_rows $fingers [expr {$x0 + $margin_x}] [expr {$y0 + $margin_y}] $taps]
    set routing [route_rows $placement $body [expr {$x0 + $width / 2.0}]]
    lassign [dict get $placement box] - - - ytop
    set bbox [list $x0 $y0 [expr {[dict get $routing xend] + $margin_x}] [expr {$ytop + $margin_y}]]
    set extent [draw_ring $kind $bbox $width [dict get $placement tap_x] $closed]

    set terminals [dict get $routing terminals]
    lassign $bbox bx0 by0 bx1 by1
    dict set terminals $body [list [snap_um [expr {$bx0 + 0.03}]] \
        [snap_um [expr {($by0 + $by1) / 2.0}]] metal1]
    label_terminals $terminals
    set devices [lmap unit [dict get $placement units] {dict get $unit name}]
    lassign [dict get $placement box] gx0 gy0 - gy1
    set group [tag_ring [dict get $options -group] $kind \
        [list $gx0 $gy0 [dict get $routing xend] $gy1]]
    return [dict create bbox [lmap v $extent {snap_um $v}] terminals $terminals \
        devices $devices group $group]
}
