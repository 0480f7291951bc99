# tclsh tests/cases/settle/generate.tcl
set here [file dirname [file normalize [info script]]]

# lines as ngspice wrdata writes them
proc row {args} {
    set line ""
    foreach value $args {
        append line [format "% .8e " $value]
    }
    return $line
}

proc header {{names {time v(VDD) v(VREF) vref_target}}} {
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    return $line
}

proc write_case {name lines {ending \n}} {
    set channel [open [file join $::here $name.txt] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines \n]$ending
    close $channel
}

# time in us, VDD and VREF in V
proc trace {points {target 0.69}} {
    set lines [list [header]]
    foreach {time vdd vref} $points {
        lappend lines [row [expr {$time * 1e-6}] $vdd $vref $target]
    }
    return $lines
}

set above {
    0 0 0
    0.5 0.81 0.4
    1 1.62 0.72
    3 1.62 0.71
    5 1.62 0.69
    51 1.62 0.69
}
set length {
    0 0 0
    0.5 0.81 0.3
    1 1.62 0.5
    2 1.62 0.6731
    4 1.62 0.6931
}

# traces that pass
write_case slow_settled [trace {
    0 0 0
    100 0.162 0.3
    200 0.324 0.69
    1000 1.62 0.69
    1050 1.62 0.69
}]
write_case ringing [trace {
    0 0 0
    0.2 0.324 0.2
    0.5 0.81 0.69
    1 1.62 0.6968
    2 1.62 0.6832
    3 1.62 0.6965
    4 1.62 0.6835
    6 1.62 0.69
    51 1.62 0.69
}]
write_case above [trace $above]
write_case below [trace {
    0 0 0
    0.5 0.81 0.3
    1 1.62 0.5
    2 1.62 0.65
    4 1.62 0.69
    51 1.62 0.69
}]
write_case straddle_before [trace {
    0 0 0
    5 0.81 0.3
    9 1.458 0.66
    10 1.62 0.69
    60 1.62 0.69
}]
write_case straddle_after [trace {
    0 0 0
    5 0.81 0.3
    9 1.458 0.552
    10 1.62 0.69
    60 1.62 0.69
}]
write_case last_out [trace {
    0 0 0
    0.5 0.81 0.3
    1 1.62 0.69
    30 1.62 0.69
    51 1.62 0.70
}]
write_case wrong_value [trace {
    0 0 0
    0.5 0.81 0.1
    1 1.62 0.1
    53 1.62 0.1
}]
write_case stuck_zero [trace {
    0 0 0
    0.5 0.81 0
    1 1.62 0
    56 1.62 0
}]
write_case valid_99 [trace {
    0 0 0
    1 0.81 0.4
    2 1.62 0.6
    4 1.62 0.6731
    6 1.62 0.6931
    60 1.62 0.69
}]
write_case valid_162 [trace {
    0 0 0
    1 1 0.4
    1.98 1.98 0.6
    4 1.98 0.6731
    6 1.98 0.6931
    60 1.98 0.69
}]
write_case valid_hair [trace {
    0 0 0
    980 1.603574 0.5
    995 1.6281185 0.6731
    1005 1.6363 0.6931
    1060 1.6363 0.69
}]
write_case supply_up [trace {
    0 1.62 0.5
    1 1.62 0.6731
    2 1.62 0.6931
    55 1.62 0.69
}]
write_case edge [trace {
    0 0 0
    0.5 0.81 0.6
    1 1.62 0.69
    10 1.62 0.6969
    20 1.62 0.6831
    30 1.62 0.69
    51 1.62 0.69
}]
write_case past_upper [trace {
    0 0 0
    0.5 0.81 0.6
    1 1.62 0.69
    10 1.62 0.69690069
    20 1.62 0.69
    51 1.62 0.69
}]
write_case past_lower [trace {
    0 0 0
    0.5 0.81 0.6
    1 1.62 0.69
    20 1.62 0.68309931
    30 1.62 0.69
    51 1.62 0.69
}]
set lines [trace $above]
write_case repeated_time [linsert $lines 3 [lindex $lines 3]]
write_case header_case [lreplace $lines 0 0 [header {TIME v(vdd) V(Vref) VREF_TARGET}]]
write_case long_enough [trace [list {*}$length 50.99 1.62 0.69]]
write_case within_rounding [trace [list {*}$length 50.9895 1.62 0.69]]

# inputs that fail
write_case just_short [trace [list {*}$length 50.988 1.62 0.69]]
write_case empty {} ""
write_case header_only [list [header]]
write_case one_row [trace {0 1.62 0.69}]
write_case garbled [lreplace $lines 3 3 " 1.00000000e-06  1.62#00000e+00  7.2000x000e-01  6.90000000e-01 "]
write_case three_columns [lreplace $lines 4 4 [row 3e-6 1.62 0.71]]
write_case five_columns [lreplace $lines 4 4 [row 3e-6 1.62 0.71 0.69 1.62]]
write_case nan [lreplace $lines 4 4 "[row 3e-6 1.62]-nan [row 0.69]"]
write_case inf [lreplace $lines 4 4 "[row 3e-6] inf [row 0.71 0.69]"]
write_case wrong_header [lreplace $lines 0 0 [header {time v(VREF) v(VDD) vref_target}]]
write_case no_header [lrange $lines 1 end]
write_case time_back [lreplace $lines 4 5 [lindex $lines 5] [lindex $lines 4]]
write_case target_varies [lreplace $lines 5 5 [row 5e-6 1.62 0.69 0.6901]]
write_case target_zero [trace $above 0]
write_case vdd_never_valid [trace {
    0 0 0
    1 0 0
    51 0 0
}]

# the ss file cut inside the VREF value of its line 1001
set channel [open [file join $here ss_cold_1us.txt]]
set real [lrange [split [read $channel] \n] 0 1000]
close $channel
write_case truncated [lreplace $real end end [string range [lindex $real end] 0 39]] ""
