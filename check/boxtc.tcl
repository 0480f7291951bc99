# tclsh check/boxtc.tcl FILE
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval boxtc {
    namespace path ::wrdata
    variable cold -40.0
    variable hot 125.0
    variable room 27.0

    # a sample this close to a bound or to 27 C stands for it, to allow
    # for rounding in the sweep values
    variable tolerance 1e-6
}

proc boxtc::read_points {path} {
    set text [read_text $path]

    set points {}
    set number 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set garbled [expr {[llength $fields] < 2}]
        foreach field $fields {
            if {![number $field] && ![not_finite $field]} {
                set garbled 1
            }
        }
        if {$garbled} {
            fail "line $number is not two or more numbers: '[excerpt $line]'"
        }

        # columns after the second are ignored
        set pair {}
        foreach field [lrange $fields 0 1] {
            if {[not_finite $field]} {
                fail "line $number holds a value that is not finite: '[excerpt $line]'"
            }
            set value [expr {double($field)}]
            if {!($value > -Inf && $value < Inf)} {
                fail "line $number holds a value that is not finite: '[excerpt $line]'"
            }
            lappend pair $value
        }
        lappend points {*}$pair
    }
    return $points
}

# the sample at a temperature, or a point interpolated between its neighbours
proc boxtc::at {points temperature} {
    variable tolerance
    foreach {t v} $points {
        if {abs($t - $temperature) <= $tolerance} {
            return [list $t $v]
        }
    }
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t0 < $temperature && $temperature < $t1} {
            return [list $temperature [expr {$v0 + ($v1 - $v0) * ($temperature - $t0) / ($t1 - $t0)}]]
        }
    }
    error "no sample around [show $temperature] C"
}

proc boxtc::figures {points} {
    variable cold
    variable hot
    variable room
    variable tolerance

    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        fail "$count points, at least 3 are needed"
    }
    set line 1
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        incr line
        if {$t1 <= $t0} {
            fail "temperature does not increase at line $line ([show $t1] C after [show $t0] C)"
        }
    }

    set first [lindex $points 0]
    set last [lindex $points end-1]
    if {$first > $cold + $tolerance} {
        fail "the sweep starts at [show $first] C and does not reach [show $cold] C"
    }
    if {$last < $hot - $tolerance} {
        fail "the sweep ends at [show $last] C and does not reach [show $hot] C"
    }

    lassign [at $points $room] - vref_room
    if {$vref_room <= 0} {
        fail "VREF at [show $room] C is [show $vref_room] V, not positive"
    }

    # box from the cold to the hot bound, samples beyond it are left out
    set window [at $points $cold]
    foreach {t v} $points {
        if {$t > $cold + $tolerance && $t < $hot - $tolerance} {
            lappend window $t $v
        }
    }
    lappend window {*}[at $points $hot]

    # on a tie the colder sample is reported
    lassign [lrange $window 0 1] t_min vref_min
    lassign [lrange $window 0 1] t_max vref_max
    foreach {t v} $window {
        if {$v < $vref_min} {
            set t_min $t
            set vref_min $v
        }
        if {$v > $vref_max} {
            set t_max $t
            set vref_max $v
        }
    }

    set tc [expr {($vref_max - $vref_min) / ($vref_room * ($hot - $cold)) * 1e6}]
    return [list tc_ppm [format %.4f $tc] vref_min_v [show $vref_min] vref_max_v [show $vref_max] \
        vref_27_v [show $vref_room] t_min_c [show $t_min] t_max_c [show $t_max]]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh check/boxtc.tcl FILE"
    exit 2
}
set path [lindex $argv 0]
if {[catch {boxtc::figures [boxtc::read_points $path]} result options]} {
    if {![wrdata::input_error $options]} {
        set result "check stopped, $result"
    }
    puts stderr "boxtc: $path: $result"
    exit 1
}
dict for {name value} $result {
    puts "$name = $value"
}
