# Common-centroid pair. Each letter of the pattern is one unit of
# fingers / (number of A) fingers, rows are separated by '/'.
proc snerra::ccpair {device w l fingers pattern args} {
    set options [options $args {-kit sky130A -origin {0 0} -ring 0.5 \
        -names {G1 G2 D1 D2 S} -body {} -dummies 1 -group pair}]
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
    check_distinct -names [list "drain A" $drain_a "drain B" $drain_b source $source]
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

