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
# fingers; outputs are interleaved point-symmetrically over the rows. The
# body is VSS for nfets and VDD for pfets unless -body names it.
proc snerra::mirror {device w l ratios dummies args} {
    set options [options $args {-kit sky130A -origin {0 0} -ring 0.5 \
        -fingers 2 -rows 2 -gate G -sources S -drains {} -body {} -group mirror}]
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
    if {$body eq ""} {
        set body [expr {[is_pmos $device] ? "VDD" : "VSS"}]
    }
    foreach net [concat $drains $sources [list $gate $body]] {
        check_net net $net
    }
    set roles {}
    foreach drain $drains source $sources {
        lappend roles "drain of output [expr {[llength $roles] / 2 + 1}]" $drain
    }
    check_distinct -drains $roles
    foreach drain $drains source $sources {
        check_distinct -sources [list drain $drain source $source]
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
