# Every primitive drawn over a grid of devices and sizes, each in its own
# cell and checked with Magic's full DRC. The grid is fixed, so the run
# time follows from the count of sizes.
set sweep_count 0
set sweep_start [::tcl::clock::milliseconds]

proc drawn_clean {call} {
    incr ::sweep_count
    if {[catch {clean $call} errors]} {
        return [list "$call: $errors"]
    }
    if {[llength $errors]} {
        return [list "$call: [join $errors {, }]"]
    }
    return {}
}

proc sweep_sizes {device} {
    lassign [snerra::device_limits $device] wmin - lmin -
    set sizes {}
    foreach w [list $wmin 0.6 1 2 5] {
        foreach l [lsort -real -unique [list $lmin 0.3 0.35 0.5 1 4]] {
            if {$l >= $lmin} {
                lappend sizes $w $l
            }
        }
    }
    return $sizes
}

# the pair and the mirror over the size grid, with and without a ring
proc sweep {primitive device} {
    set body [expr {[snerra::is_pmos $device] ? "VDD" : "VSS"}]
    set failures {}
    foreach {w l} [sweep_sizes $device] {
        foreach ring {0 0.5} {
            if {$primitive eq "ccpair"} {
                set call [list snerra::ccpair $device $w $l 2 ABBA -ring $ring]
            } else {
                set call [list snerra::mirror $device $w $l {1 1} 1 -body $body -ring $ring]
            }
            lappend failures {*}[drawn_clean $call]
        }
    }
    return $failures
}

# several rows, dummies, fingers and ring widths at the corners of the
# size range
proc sweep_shapes {device} {
    lassign [snerra::device_limits $device] wmin wmax lmin lmax
    set failures {}
    foreach {w l} [list $wmin $lmin $wmax $lmin $wmin $lmax 3 12] {
        foreach ring {0 0.41 10} {
            foreach call [list \
                    [list snerra::ccpair $device $w $l 4 ABBA/BAAB -dummies 2] \
                    [list snerra::ccpair $device $w $l 8 ABBA -dummies 0] \
                    [list snerra::mirror $device $w $l {1 1 4} 1 -fingers 2 -rows 2 \
                        -sources {S1 S2 S4} -drains {G D2 D4}] \
                    [list snerra::mirror $device $w $l {3 3} 2 -fingers 4 -rows 3]] {
                lappend failures {*}[drawn_clean [concat $call -ring $ring]]
            }
        }
    }
    return $failures
}

proc sweep_rings {} {
    set failures {}
    foreach kind {p n} {
        foreach width {0.41 0.5 1 10} {
            foreach box {{0 0 1 1} {0 0 40 3} {1.3 0 2.3 50} {-5 -5 5 5}} {
                lappend failures {*}[drawn_clean [list snerra::guardring $kind $box $width VSS]]
            }
        }
    }
    return $failures
}

test sweep-ccpair-nfet_01v8 {pair, nfet_01v8} -body {sweep ccpair nfet_01v8} -result {}
test sweep-ccpair-nfet_01v8_lvt {pair, nfet_01v8_lvt} -body {sweep ccpair nfet_01v8_lvt} -result {}
test sweep-ccpair-pfet_01v8 {pair, pfet_01v8} -body {sweep ccpair pfet_01v8} -result {}
test sweep-ccpair-pfet_01v8_lvt {pair, pfet_01v8_lvt} -body {sweep ccpair pfet_01v8_lvt} -result {}
test sweep-ccpair-pfet_01v8_hvt {pair, pfet_01v8_hvt} -body {sweep ccpair pfet_01v8_hvt} -result {}
test sweep-mirror-nfet_01v8 {mirror, nfet_01v8} -body {sweep mirror nfet_01v8} -result {}
test sweep-mirror-nfet_01v8_lvt {mirror, nfet_01v8_lvt} -body {sweep mirror nfet_01v8_lvt} -result {}
test sweep-mirror-pfet_01v8 {mirror, pfet_01v8} -body {sweep mirror pfet_01v8} -result {}
test sweep-mirror-pfet_01v8_lvt {mirror, pfet_01v8_lvt} -body {sweep mirror pfet_01v8_lvt} -result {}
test sweep-mirror-pfet_01v8_hvt {mirror, pfet_01v8_hvt} -body {sweep mirror pfet_01v8_hvt} -result {}
test sweep-shapes-nfet_01v8 {arrays of several shapes, nfet_01v8} -body {sweep_shapes nfet_01v8} -result {}
test sweep-shapes-pfet_01v8_lvt {arrays of several shapes, pfet_01v8_lvt} -body {sweep_shapes pfet_01v8_lvt} -result {}
test sweep-guardring {guard rings of both kinds} -body {sweep_rings} -result {}

test sweep-count {the sweep drew every size of its grid} -body {
    set ::sweep_count
} -result 688

puts [outputChannel] "## note: size sweep drew $sweep_count layouts in\
    [expr {([::tcl::clock::milliseconds] - $sweep_start) / 1000}] s"

cleanupTests
