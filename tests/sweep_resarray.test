# The resistor array drawn over a fixed grid of types, widths, lengths,
# patterns, dummies and rings, each in its own cell and checked with
# Magic's full DRC.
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

# every width at short and long units, in series inside a ring and in
# parallel between tap columns
proc sweep_sizes {type} {
    set failures {}
    foreach w $snerra::res_widths {
        foreach length [list 0.51 2.37 17.5 $snerra::res_lmax] {
            lappend failures {*}[drawn_clean [list snerra::resarray $type $w $length ABBA 1]]
            lappend failures {*}[drawn_clean [list snerra::resarray $type $w $length ABCCBA 2 \
                -connect {A parallel C parallel} -ring 0]]
        }
    }
    return $failures
}

# every count of dummies with each ring width, at both ends of the width range
proc sweep_dummies {} {
    set failures {}
    foreach w {0.35 5.73} {
        for {set dummies 0} {$dummies <= $snerra::res_dummies_max} {incr dummies} {
            foreach ring {0 0.41 0.5 2 10} {
                lappend failures {*}[drawn_clean [list snerra::resarray high_po $w 3 \
                    ABBA $dummies -ring $ring]]
            }
        }
    }
    return $failures
}

# patterns of one to many groups, series and parallel mixed
proc sweep_patterns {} {
    set failures {}
    set patterns {
        A AB AAAA ABBA AAAB ABCDDCBA ABCABCABC BAAAAAAB
        ABCDEFGHIJKLMNOPQRSTUVWXYZ ABBAABBAABBAABBA
    }
    foreach pattern $patterns {
        set letters [lsort -unique [split $pattern ""]]
        foreach mode {series parallel mixed} {
            set connect {}
            set index 0
            foreach letter $letters {
                if {$mode eq "parallel" || ($mode eq "mixed" && $index % 2)} {
                    lappend connect $letter parallel
                }
                incr index
            }
            foreach w {0.69 2.85} {
                lappend failures {*}[drawn_clean [list snerra::resarray xhigh_po $w 4 \
                    $pattern 1 -connect $connect]]
            }
        }
    }
    return $failures
}

test sweep-resarray-high_po {high_po over widths and lengths} -body {sweep_sizes high_po} -result {}
test sweep-resarray-xhigh_po {xhigh_po over widths and lengths} -body {sweep_sizes xhigh_po} -result {}
test sweep-resarray-dummies {dummies and ring widths} -body {sweep_dummies} -result {}
test sweep-resarray-patterns {patterns and connections} -body {sweep_patterns} -result {}

test sweep-resarray-count {the sweep drew every size of its grid} -body {
    set ::sweep_count
} -result 230

puts [outputChannel] "## note: resistor array sweep drew $sweep_count layouts in\
    [expr {([::tcl::clock::milliseconds] - $sweep_start) / 1000}] s"

cleanupTests
