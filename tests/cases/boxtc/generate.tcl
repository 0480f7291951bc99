# tclsh tests/cases/boxtc/generate.tcl
set here [file dirname [file normalize [info script]]]

# one line as ngspice wrdata writes it
proc row {args} {
    set line ""
    foreach value $args {
        append line [format "% .8e " $value]
    }
    return $line
}

proc write_case {name lines {ending \n}} {
    set channel [open [file join $::here $name.txt] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines \n]$ending
    close $channel
}

proc sweep {first last step formula} {
    set lines {}
    for {set i 0} {$first + $i * $step <= $last} {incr i} {
        set t [expr {$first + $i * $step}]
        lappend lines [row $t [expr $formula]]
    }
    return $lines
}

proc temperatures {lines} {
    lmap line $lines {lindex $line 0}
}

set parabola [sweep -40 125 5 {0.6 - 2e-6 * ($t - 42.5) ** 2}]
set line [sweep -40 125 1 {0.59 + 1e-5 * $t}]
set cold_high [sweep -40 125 1 {0.61 - 6e-5 * ($t + 40) + 1e-7 * ($t + 40) ** 2}]

# accepted sweeps
write_case parabola $parabola
write_case line $line
write_case columns [lmap text $line {string cat $text [row [lindex $text 0] 1.8]}]
write_case wide [sweep -52.5 137.5 5 {0.59 + 1e-5 * $t}]
write_case cold_high $cold_high
write_case hot_high [lmap t [temperatures $cold_high] text [lreverse $cold_high] {row $t [lindex $text 1]}]
write_case interpolated [lmap {t v} {-40 0.598 0 0.5995 20 0.6 30 0.601 60 0.6005 125 0.5985} {row $t $v}]
write_case three [lmap {t v} {-40 0.599 27 0.6 125 0.598} {row $t $v}]
write_case edge [lreplace [lreplace $parabola end end [row 124.9999995 0.5863875]] 0 0 [row -39.9999995 0.5863875]]

# sweeps short of a bound
write_case short_cold [lreplace $parabola 0 0 [row -39.9 0.5863875]]
write_case short_hot [lreplace $parabola end end [row 124.9 0.5863875]]
write_case miss_cold [lrange $parabola 1 end]
write_case miss_hot [lrange $parabola 0 end-1]

# broken files
write_case empty {} ""
write_case two_points [list [row -40 0.59] [row 125 0.59]]
write_case garbled [lreplace $parabola 11 11 " 1.5000%000e+01  5.98x87500e-01 "]
write_case truncated [lreplace $parabola end end [string range [lindex $parabola end] 0 22]] ""
write_case repeated [linsert $parabola 17 [lindex $parabola 17]]
write_case descending [lreverse $parabola]
write_case nan [lreplace $parabola 20 20 "[row 60]-nan "]
write_case inf [lreplace $parabola 28 28 "[row 100] inf "]
write_case zero_vref [sweep -40 125 5 0.0]
