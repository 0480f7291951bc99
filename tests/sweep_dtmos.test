set sweep_count 0
set sweep_start [::tcl::clock::milliseconds]

set refused {}

# A size refused because a well would be too large for its ring to tap is
# collected for the test below, not drawn. Any other error fails.
proc drawn_clean {call} {
    incr ::sweep_count
    if {[catch {clean $call} errors options]} {
        if {[dict get $options -errorcode] eq {SNERRA -rows}
                && [string match "*beyond the latch-up reach of 14.0 um" $errors]} {
            lappend ::refused [lrange $call 1 end]
            return {}
        }
        return [list "$call: $errors"]
    }
    if {[llength $errors]} {
        return [list "$call: [join $errors {, }]"]
    }
    return {}
}

proc least_length {device} {
    lassign [snerra::device_limits $device] - - lmin
    return [expr {max($lmin, 0.5)}]
}

# odd and even D1 in one to four rows, as units1 units2 rows
proc sweep_units {device w l} {
    set failures {}
    foreach {units1 units2 rows} {
            2 2 1  6 12 1  2 4 2  3 24 2  21 24 2
            24 24 2  3 24 3  4 24 3  4 24 4  5 32 4} {
        lappend failures {*}[drawn_clean [list snerra::dtmos $device $w $l $units1 $units2 -rows $rows]]
    }
    return $failures
}

# 64 units of D2 in one, two and eight rows
proc sweep_most {device w l} {
    set failures {}
    foreach {units1 rows} {64 1 61 2 2 8} {
        lappend failures {*}[drawn_clean [list snerra::dtmos $device $w $l $units1 64 -rows $rows]]
    }
    return $failures
}

test sweep-dtmos-nfet_01v8-w1-lmin {nfet_01v8, w 1, least l} -body {sweep_units nfet_01v8 1 [least_length nfet_01v8]} -result {}
test sweep-dtmos-nfet_01v8-w1-l1 {nfet_01v8, w 1, l 1} -body {sweep_units nfet_01v8 1 1} -result {}
test sweep-dtmos-nfet_01v8-w1-l4 {nfet_01v8, w 1, l 4} -body {sweep_units nfet_01v8 1 4} -result {}
test sweep-dtmos-nfet_01v8-w2.5-lmin {nfet_01v8, w 2.5, least l} -body {sweep_units nfet_01v8 2.5 [least_length nfet_01v8]} -result {}
test sweep-dtmos-nfet_01v8-w2.5-l1 {nfet_01v8, w 2.5, l 1} -body {sweep_units nfet_01v8 2.5 1} -result {}
test sweep-dtmos-nfet_01v8-w2.5-l4 {nfet_01v8, w 2.5, l 4} -body {sweep_units nfet_01v8 2.5 4} -result {}
test sweep-dtmos-nfet_01v8-w10-lmin {nfet_01v8, w 10, least l} -body {sweep_units nfet_01v8 10 [least_length nfet_01v8]} -result {}
test sweep-dtmos-nfet_01v8-w10-l1 {nfet_01v8, w 10, l 1} -body {sweep_units nfet_01v8 10 1} -result {}
test sweep-dtmos-nfet_01v8-w10-l4 {nfet_01v8, w 10, l 4} -body {sweep_units nfet_01v8 10 4} -result {}
test sweep-dtmos-nfet_01v8-w20-lmin {nfet_01v8, w 20, least l} -body {sweep_units nfet_01v8 20 [least_length nfet_01v8]} -result {}
test sweep-dtmos-nfet_01v8-w20-l1 {nfet_01v8, w 20, l 1} -body {sweep_units nfet_01v8 20 1} -result {}
test sweep-dtmos-nfet_01v8-w20-l4 {nfet_01v8, w 20, l 4} -body {sweep_units nfet_01v8 20 4} -result {}
test sweep-dtmos-nfet_01v8_lvt-w1-lmin {nfet_01v8_lvt, w 1, least l} -body {sweep_units nfet_01v8_lvt 1 [least_length nfet_01v8_lvt]} -result {}
test sweep-dtmos-nfet_01v8_lvt-w1-l1 {nfet_01v8_lvt, w 1, l 1} -body {sweep_units nfet_01v8_lvt 1 1} -result {}
test sweep-dtmos-nfet_01v8_lvt-w1-l4 {nfet_01v8_lvt, w 1, l 4} -body {sweep_units nfet_01v8_lvt 1 4} -result {}
test sweep-dtmos-nfet_01v8_lvt-w2.5-lmin {nfet_01v8_lvt, w 2.5, least l} -body {sweep_units nfet_01v8_lvt 2.5 [least_length nfet_01v8_lvt]} -result {}
test sweep-dtmos-nfet_01v8_lvt-w2.5-l1 {nfet_01v8_lvt, w 2.5, l 1} -body {sweep_units nfet_01v8_lvt 2.5 1} -result {}
test sweep-dtmos-nfet_01v8_lvt-w2.5-l4 {nfet_01v8_lvt, w 2.5, l 4} -body {sweep_units nfet_01v8_lvt 2.5 4} -result {}
test sweep-dtmos-nfet_01v8_lvt-w10-lmin {nfet_01v8_lvt, w 10, least l} -body {sweep_units nfet_01v8_lvt 10 [least_length nfet_01v8_lvt]} -result {}
test sweep-dtmos-nfet_01v8_lvt-w10-l1 {nfet_01v8_lvt, w 10, l 1} -body {sweep_units nfet_01v8_lvt 10 1} -result {}
test sweep-dtmos-nfet_01v8_lvt-w10-l4 {nfet_01v8_lvt, w 10, l 4} -body {sweep_units nfet_01v8_lvt 10 4} -result {}
test sweep-dtmos-nfet_01v8_lvt-w20-lmin {nfet_01v8_lvt, w 20, least l} -body {sweep_units nfet_01v8_lvt 20 [least_length nfet_01v8_lvt]} -result {}
test sweep-dtmos-nfet_01v8_lvt-w20-l1 {nfet_01v8_lvt, w 20, l 1} -body {sweep_units nfet_01v8_lvt 20 1} -result {}
test sweep-dtmos-nfet_01v8_lvt-w20-l4 {nfet_01v8_lvt, w 20, l 4} -body {sweep_units nfet_01v8_lvt 20 4} -result {}
test sweep-dtmos-most-nfet_01v8-w1-lmin {64 units, nfet_01v8, w 1, least l} -body {sweep_most nfet_01v8 1 [least_length nfet_01v8]} -result {}
test sweep-dtmos-most-nfet_01v8-w1-l4 {64 units, nfet_01v8, w 1, l 4} -body {sweep_most nfet_01v8 1 4} -result {}
test sweep-dtmos-most-nfet_01v8-w20-lmin {64 units, nfet_01v8, w 20, least l} -body {sweep_most nfet_01v8 20 [least_length nfet_01v8]} -result {}
test sweep-dtmos-most-nfet_01v8-w20-l4 {64 units, nfet_01v8, w 20, l 4} -body {sweep_most nfet_01v8 20 4} -result {}
test sweep-dtmos-most-nfet_01v8_lvt-w1-lmin {64 units, nfet_01v8_lvt, w 1, least l} -body {sweep_most nfet_01v8_lvt 1 [least_length nfet_01v8_lvt]} -result {}
test sweep-dtmos-most-nfet_01v8_lvt-w1-l4 {64 units, nfet_01v8_lvt, w 1, l 4} -body {sweep_most nfet_01v8_lvt 1 4} -result {}
test sweep-dtmos-most-nfet_01v8_lvt-w20-lmin {64 units, nfet_01v8_lvt, w 20, least l} -body {sweep_most nfet_01v8_lvt 20 [least_length nfet_01v8_lvt]} -result {}
test sweep-dtmos-most-nfet_01v8_lvt-w20-l4 {64 units, nfet_01v8_lvt, w 20, l 4} -body {sweep_most nfet_01v8_lvt 20 4} -result {}

test sweep-dtmos-count {the sweep tried every size of its grid} -body {
    set ::sweep_count
} -result 264

# the sizes whose wells the ring alone cannot tap within 15 um (LU.2)
test sweep-dtmos-refused {the sizes refused for the latch-up reach} -body {
    join $::refused \n
} -result [join {
    {nfet_01v8 10 4 3 24 -rows 3}
    {nfet_01v8 10 4 4 24 -rows 3}
    {nfet_01v8 10 4 4 24 -rows 4}
    {nfet_01v8 10 4 5 32 -rows 4}
    {nfet_01v8 20 4 3 24 -rows 2}
    {nfet_01v8 20 4 21 24 -rows 2}
    {nfet_01v8 20 4 24 24 -rows 2}
    {nfet_01v8 20 4 3 24 -rows 3}
    {nfet_01v8 20 4 4 24 -rows 3}
    {nfet_01v8 20 4 4 24 -rows 4}
    {nfet_01v8 20 4 5 32 -rows 4}
    {nfet_01v8_lvt 10 4 3 24 -rows 3}
    {nfet_01v8_lvt 10 4 4 24 -rows 3}
    {nfet_01v8_lvt 10 4 4 24 -rows 4}
    {nfet_01v8_lvt 10 4 5 32 -rows 4}
    {nfet_01v8_lvt 20 4 3 24 -rows 2}
    {nfet_01v8_lvt 20 4 21 24 -rows 2}
    {nfet_01v8_lvt 20 4 24 24 -rows 2}
    {nfet_01v8_lvt 20 4 3 24 -rows 3}
    {nfet_01v8_lvt 20 4 4 24 -rows 3}
    {nfet_01v8_lvt 20 4 4 24 -rows 4}
    {nfet_01v8_lvt 20 4 5 32 -rows 4}
    {nfet_01v8 20 0.5 61 64 -rows 2}
    {nfet_01v8 20 4 61 64 -rows 2}
    {nfet_01v8 20 4 2 64 -rows 8}
    {nfet_01v8_lvt 20 0.5 61 64 -rows 2}
    {nfet_01v8_lvt 20 4 61 64 -rows 2}
    {nfet_01v8_lvt 20 4 2 64 -rows 8}
} \n]

puts [outputChannel] "## note: DTMOS sweep tried $sweep_count sizes and refused [llength $::refused] in\
    [expr {([::tcl::clock::milliseconds] - $sweep_start) / 1000}] s"

cleanupTests
