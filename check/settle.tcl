# tclsh check/settle.tcl FILE
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval settle {
    namespace path ::wrdata
    variable header {time v(VDD) v(VREF) vref_target}
    variable supply 1.62
    variable valid 0.99
    variable band 0.01
    variable run 50e-6
    variable rounding 1e-9
    variable same 1e-9

    # a VREF written exactly on the band edge can parse to a double just
    # outside it, so the edge is widened by this relative amount
    variable slack 1e-9
}

proc settle::read_rows {path} {
    variable header
    set text [read_text $path]

    set lines [split [string range $text 0 end-1] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![string equal -nocase [join $names] $header]} {
        fail "line 1 is not the header '$header': '[excerpt [lindex $lines 0]]'"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set garbled [expr {[llength $fields] != 4}]
        foreach field $fields {
            if {![number $field] && ![not_finite $field]} {
                set garbled 1
            }
        }
        if {$garbled} {
            fail "line $number is not four numbers: '[excerpt $line]'"
        }

        foreach field $fields {
            if {[not_finite $field]} {
                fail "line $number holds a value that is not finite: '[excerpt $line]'"
            }
            set value [expr {double($field)}]
            if {!($value > -Inf && $value < Inf)} {
                fail "line $number holds a value that is not finite: '[excerpt $line]'"
            }
            lappend rows $value
        }
    }
    return $rows
}

# time at which VDD first reaches a level, interpolated from the row below
proc settle::reach_time {rows level} {
    set previous {}
    foreach {time vdd - -} $rows {
        if {$vdd >= $level} {
            if {$previous eq ""} {
                return $time
            }
            lassign $previous time_below vdd_below
            return [expr {$time_below + ($level - $vdd_below) * ($time - $time_below) / ($vdd - $vdd_below)}]
        }
        set previous [list $time $vdd]
    }
    fail "VDD never reaches [show $level] V"
}

proc settle::figures {rows} {
    variable supply
    variable valid
    variable band
    variable run
    variable rounding
    variable same
    variable slack

    set count [expr {[llength $rows] / 4}]
    if {$count < 2} {
        set noun [expr {$count == 1 ? "row" : "rows"}]
        fail "$count $noun of data, at least 2 are needed"
    }

    # equal times are allowed, ngspice can write a breakpoint twice
    set line 2
    foreach {previous - - -} [lrange $rows 0 end-4] {time - - -} [lrange $rows 4 end] {
        incr line
        if {$time < $previous} {
            fail "time goes back at line $line ([show $time] s after [show $previous] s)"
        }
    }

    set target [lindex $rows 3]
    if {$target <= 0} {
        fail "the target on line 2 is [show $target] V, not positive"
    }
    set line 1
    foreach {- - - value} $rows {
        incr line
        if {abs($value - $target) > $same * $target} {
            fail "the target changes at line $line ([show $value] V against [show $target] V on line 2)"
        }
    }

    # supply valid time
    set final [lindex $rows end-2]
    if {$final <= 0} {
        fail "VDD on the last row is [show $final] V, not positive"
    }
    set level [expr {min($supply, $valid * $final)}]
    set t0 [reach_time $rows $level]
    set end [lindex $rows end-3]
    if {$end - $t0 < $run - $rounding} {
        fail "the trace ends [show [expr {($end - $t0) * 1e6}]] us after t0 = [show [expr {$t0 * 1e6}]] us,\
            short of [show [expr {$run * 1e6}]] us, so the run was cut short"
    }

    # last row outside the band
    set width [expr {$band * $target * (1 + $slack)}]
    set last -1
    set index 0
    foreach {- - vref -} $rows {
        if {abs($vref - $target) > $width} {
            set last $index
        }
        incr index
    }

    if {$last < 0} {
        set start 0.0
    } elseif {$last == $count - 1} {
        set start [expr {$end - $t0}]
    } else {
        lassign [lrange $rows [expr {4 * $last}] [expr {4 * $last + 7}]] time_out - vref_out - time_in - vref_in -
        if {$vref_out > $target} {
            set edge [expr {$target + $width}]
        } else {
            set edge [expr {$target - $width}]
        }
        set entry [expr {$time_out + ($edge - $vref_out) * ($time_in - $time_out) / ($vref_in - $vref_out)}]
        set start [expr {max(0.0, $entry - $t0)}]
    }
    return [list t_start_us [format %.4f [expr {$start * 1e6}]]]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh check/settle.tcl FILE"
    exit 2
}
set path [lindex $argv 0]
if {[catch {settle::figures [settle::read_rows $path]} result options]} {
    if {![wrdata::input_error $options]} {
        set result "check stopped, $result"
    }
    puts stderr "settle: $path: $result"
    exit 1
}
dict for {name value} $result {
    puts "$name = $value"
}
