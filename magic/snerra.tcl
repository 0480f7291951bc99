# Snerra layout primitives for sky130A, drawn into the current edit cell.
# All coordinates and sizes are in um.

namespace eval snerra {
    variable kit sky130A
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt}
    variable wmax 100.0
    variable lmax 100.0

    # routing rules, a little above the kit's minimum values
    variable gap 0.5
    variable track_pitch 0.8
    variable track_width 0.4
    variable strap_pitch 1.0
    variable strap_width 0.4
    variable clearance 1.0
    variable ring_min 0.41
    variable ring_max 10.0
    variable tap_width 0.6
    variable tap_clear 0.7
    variable tap_span 24.0

    variable counter 0
}

proc snerra::fail {argument message} {
    error "snerra: $argument $message" {} [list SNERRA $argument]
}

proc snerra::check_kit {kit} {
    set loaded [tech name]
    if {$kit ne $loaded} {
        fail kit "'$kit' is not the loaded technology (Magic has '$loaded')"
    }
    if {[llength [info commands ::sky130::sky130_fd_pr__nfet_01v8_draw]] == 0} {
        fail kit "'$kit' has no device generators loaded"
    }
}

proc snerra::check_number {argument value low high {unit um}} {
    # nan and inf pass string is double, so compare as well
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e12} {
        fail $argument "must be a number, got '$value'"
    }
    if {$value < $low} {
        fail $argument "is $value $unit, below the limit of $low $unit"
    }
    if {$value > $high} {
        fail $argument "is $value $unit, above the limit of $high $unit"
    }
}

proc snerra::check_count {argument value low high} {
    if {![string is integer -strict $value]} {
        fail $argument "must be an integer, got '$value'"
    }
    if {$value < $low || $value > $high} {
        fail $argument "is $value, outside the limits $low to $high"
    }
}

proc snerra::check_net {argument name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail $argument "'$name' is not a net name (a letter, then letters, digits or _)"
    }
}

# kit limits of a device: wmin and lmin from its generator defaults
proc snerra::device_limits {device} {
    variable devices
    variable wmax
    variable lmax
    if {[lsearch -exact $devices $device] < 0} {
        fail device "'$device' is not one of the 1.8 V devices ([join $devices {, }])"
    }
    set defaults [::sky130::sky130_fd_pr__${device}_defaults]
    return [list [dict get $defaults wmin] $wmax [dict get $defaults lmin] $lmax]
}

proc snerra::check_device {device w l} {
    lassign [device_limits $device] wmin wmax lmin lmax
    check_number w $w $wmin $wmax
    check_number l $l $lmin $lmax
}

proc snerra::is_pmos {device} {
    return [string match pfet* $device]
}

proc snerra::paint_box {layer x0 y0 x1 y1} {
    box {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum [snap_um $v]}]
    paint $layer
}

proc snerra::snap_um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# gate contact height above the diffusion centre, and the diffusion centre
# below the device origin, for a single finger with its gate contact on top
proc snerra::finger_geometry {device w l} {
    set rules $::sky130::ruleset
    set to_polycont [dict get $rules gate_to_polycont]
    regexp {gate_to_polycont\s+([0-9.]+)} [info body ::sky130::sky130_fd_pr__${device}_draw] -> to_polycont
    set contact [dict get $rules contact_size]
    set top [expr {$to_polycont + $contact / 2.0 + [dict get $rules poly_surround]}]
    set shift [expr {($top - [dict get $rules gate_extension]) / 2.0}]
    set column [expr {$l / 2.0 + [dict get $rules gate_to_diffcont]}]
    set half_width [expr {$l / 2.0 + [dict get $rules diff_extension]}]
    return [dict create shift $shift polycont [expr {$w / 2.0 + $to_polycont}] \
        column $column half_width $half_width]
}

# one finger definition for each device size, placed as instances later
proc snerra::finger_cell {device w l} {
    variable counter
    set name snerra_scratch_[incr counter]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100
    set def [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $def
}

proc snerra::place_finger {def name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set use [getcell $def child 0 0]
    select cell $use
    identify $name
    select clear
    return $name
}

# Places rows of single-finger devices and routes their nets.
# units: one list per row of {device w l gate source drain name}.
# Gate nets get metal2 tracks above their row, source and drain nets
# below it. A net with more than one track gets a metal3 strap on the
# right. The body net joins the ring through via1 on the left instead.
proc snerra::place_rows {rows x0 y0 body ring_width ring_kind} {
    variable gap
    variable track_pitch
    variable track_width
    variable strap_pitch
    variable strap_width
    variable clearance

    set savesnap [snap]
    snap internal
    set defs [dict create]
    set geometry [dict create]
    foreach row $rows {
        foreach unit $row {
            lassign $unit device w l
            set key [list $device $w $l]
            if {![dict exists $defs $key]} {
                dict set defs $key [finger_cell $device $w $l]
                dict set geometry $key [finger_geometry $device $w $l]
            }
        }
    }

    set inner [expr {$ring_width > 0 ? $clearance + $ring_width : 0.0}]
    set ybase [expr {$y0 + $inner}]
    set xstart [expr {$x0 + $inner + ($ring_width > 0 ? 0.5 : 0.0)}]
    set tracks [dict create]
    set xright $xstart
    set placed {}

    # tap columns through the array keep every diffusion within the
    # latch-up distance of a tap (LU.2 and LU.3)
    set taps {}
    set tap_x {}
    if {$ring_width > 0} {
        set first [lindex $rows 0]
        set row_width 0.0
        foreach unit $first {
            set row_width [expr {$row_width + [lindex $unit 2] + 2 * 0.29 + $gap}]
        }
        set segments [expr {int(ceil($row_width / $snerra::tap_span))}]
        set n [llength $first]
        for {set i 1} {$i < $segments} {incr i} {
            if {2 * $i < $segments} {
                lappend taps [expr {int(floor(double($i) * $n / $segments))}]
            } elseif {2 * $i == $segments} {
                lappend taps [expr {$n / 2}]
            } else {
                lappend taps [expr {$n - int(floor(double($segments - $i) * $n / $segments))}]
            }
        }
    }

    foreach row $rows {
        set gate_nets {}
        set diff_nets {}
        set wmax 0.0
        foreach unit $row {
            lassign $unit device w l gate source drain
            if {[lsearch -exact $gate_nets $gate] < 0} {lappend gate_nets $gate}
            foreach net [list $source $drain] {
                if {[lsearch -exact $diff_nets $net] < 0} {lappend diff_nets $net}
            }
            set wmax [expr {max($wmax, $w)}]
        }

        set ydiff [expr {$ybase + [llength $diff_nets] * $track_pitch + 0.6}]
        set ycentre [expr {$ydiff + $wmax / 2.0}]
        set ytop [expr {$ydiff + $wmax}]
        set ygate [expr {$ytop + 0.8}]

        set x $xstart
        set index 0
        set count [llength $row]
        set row_taps {}
        foreach unit $row {
            if {[lsearch -exact $taps $index] >= 0} {
                set x [expr {$x + $snerra::tap_clear}]
                lappend row_taps [expr {$x + $snerra::tap_width / 2.0}]
                set x [expr {$x + $snerra::tap_width + $snerra::tap_clear}]
            }
            lassign $unit device w l gate source drain name
            set key [list $device $w $l]
            set g [dict get $geometry $key]
            set half [dict get $g half_width]
            set xc [snap_um [expr {$x + $half}]]
            set yorigin [snap_um [expr {$ycentre + [dict get $g shift]}]]
            # mirrored halves keep the current direction point-symmetric
            set flip [expr {$index >= $count / 2.0}]
            place_finger [dict get $defs $key] $name $xc $yorigin
            lappend placed $name

            set column [dict get $g column]
            set left [expr {$xc - $column}]
            set right [expr {$xc + $column}]
            if {$flip} {
                set terminals [list $drain $left $source $right]
            } else {
                set terminals [list $source $left $drain $right]
            }
            set ydiff_bottom [expr {$ycentre - $w / 2.0}]
            foreach {net xcol} $terminals {
                set track [lsearch -exact $diff_nets $net]
                set yt [expr {$ybase + $track * $track_pitch + $track_width / 2.0}]
                paint_box metal1 [expr {$xcol - 0.115}] [expr {$yt - 0.2}] \
                    [expr {$xcol + 0.115}] [expr {$ydiff_bottom + 0.3}]
                paint_box metal1 [expr {$xcol - 0.13}] [expr {$yt - 0.2}] \
                    [expr {$xcol + 0.13}] [expr {$yt + 0.2}]
                paint_box via1 [expr {$xcol - 0.13}] [expr {$yt - 0.13}] \
                    [expr {$xcol + 0.13}] [expr {$yt + 0.13}]
                dict lappend tracks $net [list $yt $xcol]
            }

            set ypad [expr {$ycentre - $w / 2.0 + [dict get $g polycont]}]
            set track [lsearch -exact $gate_nets $gate]
            set yt [expr {$ygate + $track * $track_pitch + $track_width / 2.0}]
            paint_box metal1 [expr {$xc - 0.13}] $ypad [expr {$xc + 0.13}] [expr {$yt + 0.2}]
            paint_box via1 [expr {$xc - 0.13}] [expr {$yt - 0.13}] \
                [expr {$xc + 0.13}] [expr {$yt + 0.13}]
            dict lappend tracks $gate [list $yt $xc]

            set x [expr {$x + 2.0 * $half + $gap}]
            incr index
        }
        set xright [expr {max($xright, $x - $gap)}]
        if {$tap_x eq ""} {
            set tap_x $row_taps
        } elseif {$row_taps ne $tap_x} {
            fail rows "need equal columns in every row where tap columns are drawn"
        }
        set ybase [expr {$ygate + [llength $gate_nets] * $track_pitch + 0.4}]
    }

    # one metal2 segment for each net on each track
    set segments [dict create]
    dict for {net points} $tracks {
        foreach point $points {
            lassign $point yt xp
            dict lappend segments $net $yt $xp
        }
    }

    set straps {}
    set xstrap [expr {$xright + 1.0}]
    set result [dict create]
    foreach net [lsort [dict keys $segments]] {
        set spans [dict create]
        foreach {yt xp} [dict get $segments $net] {
            if {[dict exists $spans $yt]} {
                lassign [dict get $spans $yt] lo hi
                dict set spans $yt [list [expr {min($lo, $xp)}] [expr {max($hi, $xp)}]]
            } else {
                dict set spans $yt [list $xp $xp]
            }
        }
        set to_ring [expr {$net eq $body && $ring_width > 0}]
        set strapped [expr {!$to_ring && [dict size $spans] > 1}]
        if {$strapped} {
            set xs [expr {$xstrap + [llength $straps] * $strap_pitch + $strap_width / 2.0}]
            lappend straps $net
        }
        set ylist [lsort -real [dict keys $spans]]
        dict for {yt span} $spans {
            lassign $span lo hi
            set lo [expr {$lo - 0.2}]
            set hi [expr {$hi + 0.2}]
            if {$to_ring} {
                set lo [expr {$x0 + $ring_width / 2.0 - 0.2}]
                paint_box via1 [expr {$x0 + $ring_width / 2.0 - 0.13}] [expr {$yt - 0.13}] \
                    [expr {$x0 + $ring_width / 2.0 + 0.13}] [expr {$yt + 0.13}]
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
            dict set result $net [list [snap_um $xs] [snap_um [expr {[lindex $ylist end] + 0.17}]] metal3]
        } else {
            set yt [lindex $ylist 0]
            lassign [dict get $spans $yt] lo hi
            dict set result $net [list [snap_um [expr {$hi + 0.17}]] [snap_um $yt] metal2]
        }
    }

    set xend [expr {[llength $straps] > 0 ? $xstrap + [llength $straps] * $strap_pitch : $xright}]
    set bbox [list $x0 $y0 [expr {$xend + $inner + 0.5}] [expr {$ybase - 0.4 + $inner}]]
    set ring_box $bbox
    if {$ring_width > 0} {
        set bbox [draw_ring $ring_kind $bbox $ring_width $tap_x]
    }
    snap $savesnap
    return [dict create bbox [lmap v $bbox {snap_um $v}] ring_box $ring_box \
        terminals $result devices $placed]
}

# Paints a closed tap ring whose outer edge is the given box.
proc snerra::draw_ring {kind bbox width {columns {}}} {
    lassign $bbox x0 y0 x1 y1
    set tap [expr {$kind eq "n" ? "nsc" : "psc"}]
    set ix0 [expr {$x0 + $width}]
    set iy0 [expr {$y0 + $width}]
    set ix1 [expr {$x1 - $width}]
    set iy1 [expr {$y1 - $width}]
    # the p+ implant reaches 0.125 beyond the tap, the n-well 0.2
    set extent [list [expr {$x0 - 0.125}] [expr {$y0 - 0.125}] [expr {$x1 + 0.125}] [expr {$y1 + 0.125}]]
    if {$kind eq "n"} {
        set extent [list [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]]
        paint_box nwell {*}$extent
    }
    set sides [list [list $x0 $y0 $x1 $iy0] [list $x0 $iy1 $x1 $y1] \
                    [list $x0 $y0 $ix0 $y1] [list $ix1 $y0 $x1 $y1]]
    foreach xc $columns {
        set half [expr {$snerra::tap_width / 2.0}]
        lappend sides [list [expr {$xc - $half}] $y0 [expr {$xc + $half}] $y1]
    }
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

proc snerra::options {argv defaults} {
    if {[llength $argv] % 2} {
        fail options "must be pairs of -name value, got '$argv'"
    }
    set options $defaults
    foreach {key value} $argv {
        if {![dict exists $defaults $key]} {
            fail $key "is not an option (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    check_kit [dict get $options -kit]
    set origin [dict get $options -origin]
    if {[llength $origin] != 2} {
        fail -origin "must be a list of x and y in um, got '$origin'"
    }
    foreach value $origin {
        check_number -origin $value -10000 10000
    }
    set ring [dict get $options -ring]
    if {$ring ne "0"} {
        check_number -ring $ring $snerra::ring_min $snerra::ring_max
    }
    return $options
}

proc snerra::label_terminals {terminals} {
    dict for {net place} $terminals {
        lassign $place x y layer
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $net c $layer
        port make
    }
}

proc snerra::finish {layout body ring options} {
    set terminals [dict get $layout terminals]
    if {$ring ne "0"} {
        lassign [dict get $layout ring_box] x0 y0 x1 y1
        dict set terminals $body [list [snap_um [expr {$x0 + 0.03}]] \
            [snap_um [expr {($y0 + $y1) / 2.0}]] metal1]
    }
    set layout [dict remove $layout ring_box]
    label_terminals $terminals
    dict set layout terminals $terminals
    return $layout
}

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

# Common-centroid pair. Each letter of the pattern is one unit of
# fingers / (number of A) fingers, rows are separated by '/'.
proc snerra::ccpair {device w l fingers pattern args} {
    set options [options $args {-kit sky130A -origin {0 0} -ring 0.5 \
        -names {G1 G2 D1 D2 S} -body {} -dummies 1}]
    check_device $device $w $l
    check_count fingers $fingers 1 256
    check_count -dummies [dict get $options -dummies] 0 8
    set names [dict get $options -names]
    if {[llength $names] != 5} {
        fail -names "must name gate A, gate B, drain A, drain B and source, got '$names'"
    }
    foreach net $names {
        check_net -names $net
    }
    lassign $names gate_a gate_b drain_a drain_b source
    set body [dict get $options -body]
    if {$body eq ""} {
        set body $source
    }
    check_net -body $body

    if {[string trim $pattern] eq ""} {
        fail pattern "is empty, it must hold A and B, rows separated by /"
    }
    set rows [split [string map {" " ""} $pattern] /]
    set columns [string length [lindex $rows 0]]
    set count [dict create A 0 B 0]
    set sum [dict create A {0 0} B {0 0}]
    set r 0
    foreach row $rows {
        if {![regexp {^[AB]+$} $row]} {
            fail pattern "'$pattern' must hold only A and B, rows separated by /"
        }
        if {[string length $row] != $columns} {
            fail pattern "'$pattern' cannot be centred: its rows differ in length"
        }
        set c 0
        foreach letter [split $row ""] {
            dict incr count $letter
            lassign [dict get $sum $letter] sx sy
            dict set sum $letter [list [expr {$sx + $c}] [expr {$sy + $r}]]
            incr c
        }
        incr r
    }
    if {[dict get $count A] != [dict get $count B]} {
        fail pattern "'$pattern' cannot be centred: it has [dict get $count A] A and [dict get $count B] B"
    }
    if {[dict get $sum A] ne [dict get $sum B]} {
        fail pattern "'$pattern' cannot be centred: the centroids of A and B differ"
    }
    set units [dict get $count A]
    if {$fingers % $units} {
        fail fingers "$fingers does not divide among the $units units of each side in '$pattern'"
    }
    set per_unit [expr {$fingers / $units}]

    set unit_rows {}
    set n 0
    foreach row $rows {
        set units_row {}
        foreach letter [split $row ""] {
            for {set i 0} {$i < $per_unit} {incr i} {
                if {$letter eq "A"} {
                    lappend units_row [list $device $w $l $gate_a $source $drain_a XA[incr n]]
                } else {
                    lappend units_row [list $device $w $l $gate_b $source $drain_b XB[incr n]]
                }
            }
        }
        lappend unit_rows $units_row
    }
    return [draw_array $unit_rows $device $w $l $body [dict get $options -dummies] $options]
}

# Adds the shorted dummy fingers at both row ends, then places, routes,
# rings and labels the array.
proc snerra::draw_array {unit_rows device w l body dummies options} {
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
    set kind [expr {[is_pmos $device] ? "n" : "p"}]
    set layout [place_rows $layout_rows $x0 $y0 $body $ring $kind]
    return [finish $layout $body $ring $options]
}

# Output order for a common-centroid mirror: position p and its point
# reflection T-1-p always hold the same output.
proc snerra::centroid_order {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set odd {}
    set i 0
    foreach c $counts {
        if {$c % 2} {lappend odd $i}
        incr i
    }
    if {[llength $odd] > 1 || ([llength $odd] == 1 && $total % 2 == 0)} {
        fail ratios "cannot be centred: more than one output has an odd finger count ($counts)"
    }
    set half [expr {$total / 2}]
    set placed [lrepeat [llength $counts] 0]
    set order {}
    for {set step 0} {$step < $half} {incr step} {
        set best -1
        set best_deficit -1e9
        set i 0
        foreach c $counts {
            set target [expr {($c / 2) * ($step + 1.0) / $half}]
            set deficit [expr {$target - [lindex $placed $i]}]
            if {[lindex $placed $i] < $c / 2 && $deficit > $best_deficit + 1e-9} {
                set best $i
                set best_deficit $deficit
            }
            incr i
        }
        lappend order $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    set full $order
    if {[llength $odd] == 1} {
        lappend full [lindex $odd 0]
    }
    return [concat $full [lreverse $order]]
}

# Mirror array with a shared gate. Each ratio unit is the given number of
# fingers; outputs are interleaved point-symmetrically over the rows.
proc snerra::mirror {device w l ratios dummies args} {
    set options [options $args {-kit sky130A -origin {0 0} -ring 0.5 \
        -fingers 2 -rows 2 -gate G -sources S -drains {} -body VDD}]
    check_device $device $w $l
    if {[llength $ratios] < 1} {
        fail ratios "must list at least one output ratio"
    }
    foreach ratio $ratios {
        check_count ratios $ratio 1 64
    }
    check_count dummies $dummies 0 8
    set fingers [dict get $options -fingers]
    check_count -fingers $fingers 1 16
    set nrows [dict get $options -rows]
    check_count -rows $nrows 1 16

    set outputs [llength $ratios]
    set drains [dict get $options -drains]
    if {$drains eq ""} {
        for {set i 1} {$i <= $outputs} {incr i} {lappend drains D$i}
    }
    set sources [dict get $options -sources]
    if {[llength $sources] == 1} {
        set sources [lrepeat $outputs $sources]
    }
    if {[llength $drains] != $outputs || [llength $sources] != $outputs} {
        fail -drains "and -sources must name one net per output ($outputs)"
    }
    set gate [dict get $options -gate]
    set body [dict get $options -body]
    foreach net [concat $drains $sources [list $gate $body]] {
        check_net net $net
    }

    set counts [lmap ratio $ratios {expr {$ratio * $fingers}}]
    set total [tcl::mathop::+ {*}$counts]
    if {$total % $nrows} {
        fail -rows "$nrows cannot share $total fingers equally, so the array cannot be centred"
    }
    set order [centroid_order $counts]
    set columns [expr {$total / $nrows}]

    set unit_rows {}
    set n 0
    for {set r 0} {$r < $nrows} {incr r} {
        set units_row {}
        foreach k [lrange $order [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]] {
            lappend units_row [list $device $w $l $gate [lindex $sources $k] \
                [lindex $drains $k] XM[expr {$k + 1}]_[incr n]]
        }
        lappend unit_rows $units_row
    }
    set layout [draw_array $unit_rows $device $w $l $body $dummies $options]
    dict set layout order $order
    return $layout
}
