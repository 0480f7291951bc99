# tclsh tests/cases/crossings/generate.tcl ?HEALTHY NO_M3?
set here [file dirname [file normalize [info script]]]

# lines as ngspice wrdata writes them
set header [format " %-15s %-15s %-15s %-15s" time celsius branch separation]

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

# separation against branch current in nA, as a dict
set grid {1 2 5 10 20 50 100 200 400 600 700 900 1000 1500 2000}

proc curve {formula {currents {}}} {
    if {$currents eq {}} {
        set currents $::grid
    }
    set points [dict create]
    foreach i $currents {
        dict set points $i [expr $formula]
    }
    return $points
}

proc change {points args} {
    foreach {current separation} $args {
        dict set points $current $separation
    }
    return $points
}

# one temperature, vg stepping down as the current rises
proc block {temperature points {order -increasing}} {
    set lines [list $::header]
    set index 0
    foreach current [lsort -real $order [dict keys $points]] {
        lappend lines [row [expr {1.8 - 0.05 * $index}] $temperature [expr {$current * 1e-9}] [dict get $points $current]]
        incr index
    }
    return $lines
}

set base [curve {1e-7 * $i * (800 - $i)}]
set two_crossings [curve {1e-7 * ($i - 18) * (800 - $i)}]
set one [block 27 $base]

# accepted sweeps
write_case one $one
write_case two [block 27 $two_crossings]
write_case none [block 27 [curve {1e-7 * $i * (3000 - $i)}]]
write_case touch [block 27 [change $base 100 0.0]]
write_case plateau [block 27 [change $base 2 5e-7 5 -5e-7 10 2e-7 20 -3e-7 50 -8e-7]]
write_case floor_below [block 27 [change $base 0.005 1e-6 0.009 -1e-6 0.01 -1e-6]]
write_case floor_above [block 27 [change $base 0.011 -1e-6]]
write_case band_inside [block 27 [change $base 100 -9.99e-5]]
write_case operating_in_band [block 27 [curve {1e-7 * $i * (800 - $i)} [concat $grid 780 795 805]]]
write_case band_outside [block 27 [change $base 100 -1.001e-4]]
write_case order_rising [concat [block -40 $base] [block 125 $two_crossings]]
write_case order_falling [concat [block 125 $two_crossings] [block -40 $base]]
write_case descending [block 27 $two_crossings -decreasing]
set cold [block 0 [curve {2e-7 * $i * (800 - $i)}]]
set room [block 50 [curve {4e-7 * $i * (800 - $i)}]]
set hot [block 100 $base]
write_case least_rising [concat $cold $room $hot]
write_case least_falling [concat $hot $room $cold]
write_case window_inside [concat [block 0 [change $base 39.4 1e-3]] [block 100 [change $base 629.9 2e-3]]]
write_case window_outside [concat [block 0 [change $base 39.3 1e-3]] [block 100 [change $base 630.1 2e-3]]]
write_case upper_header [lreplace $one 0 0 [string toupper $header]]
write_case leakage [block 27 [change $base -5e-7 0.0]]

# broken files
write_case empty {} ""
write_case header_only [list $header]
write_case truncated [lreplace $one end end [string range [lindex $one end] 0 54]] ""
write_case garbled [lreplace $one 8 8 " 1.45000000e+00  2.7000%000e+01  2.00000000e-07  1.20x00000e-02 "]
write_case short_row [lreplace $one 8 8 [row 1.45 27 2e-7]]
write_case nan [lreplace $one 8 8 "[row 1.45 27 2e-7]-nan "]
write_case inf [lreplace $one 8 8 "[row 1.45 27 2e-7]inf "]
write_case wrong_header [lreplace $one 0 0 [format " %-15s %-15s %-15s %-15s" time celsius branch difference]]
write_case no_header [lrange $one 1 end]
write_case mixed [lreplace $one 8 8 [row 1.45 25 2e-7 1.2e-2]]
write_case too_few [block 27 [dict remove [change $base 0.005 1e-6 0.009 1e-6] 200 400 600 1000 1500 2000]]
write_case negative [block 27 [change $base -2e-6 0.0]]
write_case repeated [concat [block 27 $base] [block 125 $base] [block 27 $two_crossings]]
write_case empty_window [block 27 [curve {1e-7 * $i * (800 - $i)} {1 2 3 4 5 6 7 8 9 10 700 900 1000}]]

# crossing bench output on the bandgap schematic at tt, every tenth
# row at -40, 27 and 125 C
proc reduce {source name} {
    set channel [open $source]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set kept {}
    set block {}
    foreach line [concat $lines [list $::header]] {
        if {[string tolower [regexp -all -inline {\S+} $line]] ne "time celsius branch separation"} {
            lappend block $line
            continue
        }
        set rows [lrange $block 1 end]
        if {[llength $rows] > 0 && [lsearch -exact -real {-40 27 125} [lindex $rows 0 1]] >= 0} {
            lappend kept [lindex $block 0] {*}[lmap {row - - - - - - - - -} $rows {set row}]
        }
        set block [list $line]
    }
    write_case $name $kept
}

if {[llength $argv] == 2} {
    reduce [lindex $argv 0] real_healthy
    reduce [lindex $argv 1] real_no_m3
}
