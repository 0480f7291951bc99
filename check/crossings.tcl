# tclsh check/crossings.tcl FILE
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval crossings {
    namespace path ::wrdata
    variable header {time celsius branch separation}

    # below this branch current the separation is numerical noise
    variable floor 1e-11

    # a separation within 1 uV per nA of branch current counts as zero
    variable band 1e3

    variable fewest 10
    variable leakage -1e-15
    variable window_low 0.05
    variable window_high 0.8
}

# temperature, then a list of branch current and separation pairs, for
# each block in the order of the file
proc crossings::read_blocks {path} {
    variable header
    variable leakage

    set text [read_text $path]

    set blocks {}
    set start 0
    set temperature {}
    set points {}
    set first [dict create]
    set number 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]

        # header
        if {[string tolower $fields] eq $header} {
            if {$start} {
                if {$points eq {}} {
                    fail "the header at line $start has no rows under it"
                }
                lappend blocks $temperature $points
            }
            set start $number
            set temperature {}
            set points {}
            continue
        }
        set numeric 0
        foreach field $fields {
            if {[number $field] || [not_finite $field]} {
                incr numeric
            }
        }
        if {[llength $fields] > 0 && $numeric == 0} {
            fail "line $number is not the header '$header': '[excerpt $line 70]'"
        }
        if {!$start} {
            fail "line $number comes before any header '$header'"
        }

        # row
        if {[llength $fields] != 4 || $numeric != 4} {
            fail "line $number is not four numbers: '[excerpt $line 70]'"
        }
        set values [lmap field $fields {
            if {[not_finite $field] || !(double($field) > -Inf && double($field) < Inf)} {
                fail "line $number holds a value that is not finite: '[excerpt $line 70]'"
            }
            expr {double($field)}
        }]
        lassign $values - celsius branch separation

        if {$temperature eq {}} {
            if {[dict exists $first $celsius]} {
                fail "line $number starts a second block at [show $celsius] C,\
                    the first is under the header at line [dict get $first $celsius]"
            }
            dict set first $celsius $start
            set temperature $celsius
        } elseif {$celsius != $temperature} {
            fail "line $number is at [show $celsius] C,\
                the block under the header at line $start is at [show $temperature] C"
        }
        if {$branch < $leakage} {
            fail "line $number has a branch current of [show $branch] A, below [show $leakage] A"
        }
        lappend points [list $branch $separation]
    }

    if {$points eq {}} {
        fail "the header at line $start has no rows under it"
    }
    lappend blocks $temperature $points
    return $blocks
}

proc crossings::sign {point} {
    variable band
    lassign $point branch separation
    if {abs($separation) <= $band * $branch} {
        return 0
    }
    return [expr {$separation > 0 ? 1 : -1}]
}

# below, above and current of each crossing in order of current. Below
# and above are the nearest nonzero signs, 0 where there is none.
proc crossings::walk {points} {
    set found {}
    set previous 0
    set last {}
    set run {}
    foreach point $points {
        set sign [sign $point]
        if {$sign == 0} {
            lappend run $point
            continue
        }
        if {$run ne {}} {
            lappend found [list $previous $sign [zero_of [concat [list $last] $run [list $point]]]]
            set run {}
        } elseif {$previous != 0 && $sign != $previous} {
            lappend found [list $previous $sign [zero_of [list $last $point]]]
        }
        set previous $sign
        set last $point
    }
    if {$run ne {}} {
        lappend found [list $previous 0 [zero_of [concat [list $last] $run]]]
    }
    return $found
}

# current where the values themselves change sign, interpolated, else
# that of the point closest to zero
proc crossings::zero_of {points} {
    set points [lmap point $points {
        if {$point eq {}} continue
        set point
    }]
    foreach point_0 [lrange $points 0 end-1] point_1 [lrange $points 1 end] {
        lassign $point_0 branch_0 separation_0
        lassign $point_1 branch_1 separation_1
        if {$separation_0 == 0} {
            return $branch_0
        }
        if {$separation_0 * $separation_1 <= 0} {
            return [expr {$branch_0 + ($branch_1 - $branch_0) * $separation_0 / ($separation_0 - $separation_1)}]
        }
    }
    return [nearest $points]
}

# current of the point closest to zero, the lowest current on a tie
proc crossings::nearest {run} {
    lassign [lindex $run 0] best least
    foreach point $run {
        lassign $point branch separation
        if {abs($separation) < abs($least)} {
            set best $branch
            set least $separation
        }
    }
    return $best
}

proc crossings::least {points} {
    set values [lmap point $points {lindex $point 1}]
    return [tcl::mathfunc::min {*}$values]
}

proc crossings::figures {blocks} {
    variable floor
    variable fewest
    variable window_low
    variable window_high

    set details {}
    set counts {}
    set separations {}
    foreach {temperature points} [lsort -stride 2 -index 0 -real $blocks] {
        set points [lsort -real -index 0 $points]
        set used [lmap point $points {
            if {[lindex $point 0] <= $floor} continue
            set point
        }]
        if {[llength $used] < $fewest} {
            fail "[show $temperature] C has [llength $used] points above\
                [show $floor] A, at least $fewest are needed"
        }

        # operating crossing, the highest from + to -
        set found [walk $used]
        set operating {}
        foreach crossing $found {
            lassign $crossing below above branch
            if {$below == 1 && $above == -1} {
                set operating $branch
            }
        }

        if {$operating eq {}} {
            set separation [least $used]
            set shown none
        } else {
            set low [expr {$window_low * $operating}]
            set high [expr {$window_high * $operating}]
            set window [lmap point $used {
                set branch [lindex $point 0]
                if {$branch < $low || $branch > $high} continue
                set point
            }]
            if {$window eq {}} {
                fail "[show $temperature] C has no point from [show $low] to\
                    [show $high] A to take the separation from"
            }
            set separation [least $window]
            set shown [format %.4g [expr {$operating * 1e6}]]
        }

        lappend details "temp [show $temperature] crossings [llength $found]\
            operating_ua $shown separation_mv [format %.4g [expr {$separation * 1e3}]]"
        lappend counts [llength $found]
        lappend separations $separation
    }

    lappend details "crossings_min = [tcl::mathfunc::min {*}$counts]"
    lappend details "crossings_max = [tcl::mathfunc::max {*}$counts]"
    lappend details "separation_mv = [format %.4f [expr {[tcl::mathfunc::min {*}$separations] * 1e3}]]"
    return $details
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh check/crossings.tcl FILE"
    exit 2
}
set path [lindex $argv 0]
if {[catch {crossings::figures [crossings::read_blocks $path]} result options]} {
    if {![wrdata::input_error $options]} {
        set result "check stopped, $result"
    }
    puts stderr "crossings: $path: $result"
    exit 1
}
foreach line $result {
    puts $line
}
