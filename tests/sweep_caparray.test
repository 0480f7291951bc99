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

proc sweep_ratios {w l} {
    set failures {}
    foreach ratios {{1} {2 2} {4 4} {1 2} {1 4 4} {2 2 2 2} {3 4} {8 8} {1 2 2 2 2 2 2 2}} {
        for {set rings 0} {$rings <= $snerra::mim_rings_max} {incr rings} {
            lappend failures {*}[drawn_clean [list snerra::caparray $w $l $ratios -dummies $rings]]
        }
    }
    return $failures
}

# row counts, shared bottom plates and the largest array
proc sweep_shapes {w l} {
    set failures {}
    foreach options {{-rows 1} {-rows 8} {-rows 4 -dummies 2} {-bottoms {VSS VSS}}
            {-bottoms {GND GND} -dummies 0}} {
        lappend failures {*}[drawn_clean [concat [list snerra::caparray $w $l {4 4}] $options]]
    }
    lappend failures {*}[drawn_clean [list snerra::caparray $w $l {32 32} -dummies 2]]
    return $failures
}

test sweep-caparray-min {ratios and dummy rings, smallest units} -body {
    lassign [snerra::cap_limits] wmin - lmin -
    sweep_ratios $wmin $lmin
} -result {}

test sweep-caparray-max {ratios and dummy rings, largest units} -body {
    lassign [snerra::cap_limits] - wmax - lmax
    sweep_ratios $wmax $lmax
} -result {}

test sweep-caparray-narrow {ratios and dummy rings, narrowest units} -body {
    lassign [snerra::cap_limits] wmin - - lmax
    sweep_ratios $wmin $lmax
} -result {}

test sweep-caparray-flat {ratios and dummy rings, flattest units} -body {
    lassign [snerra::cap_limits] - wmax lmin -
    sweep_ratios $wmax $lmin
} -result {}

test sweep-caparray-cell {ratios and dummy rings, the test cell's unit} -body {
    sweep_ratios 15.66 15.66
} -result {}

test sweep-caparray-uneven {ratios and dummy rings, uneven sides} -body {
    sweep_ratios 7.21 5.55
} -result {}

test sweep-caparray-shapes-min {rows, shared bottoms and the largest array, smallest units} -body {
    sweep_shapes 2 2
} -result {}

test sweep-caparray-shapes-max {rows, shared bottoms and the largest array, largest units} -body {
    sweep_shapes 30 30
} -result {}

test sweep-caparray-count {the sweep drew every array of its grid} -body {
    set ::sweep_count
} -result 174

puts [outputChannel] "## note: capacitor array sweep drew $sweep_count layouts in\
    [expr {([::tcl::clock::milliseconds] - $sweep_start) / 1000}] s"

cleanupTests
