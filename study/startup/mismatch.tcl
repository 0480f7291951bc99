# tclsh mismatch.tcl LABEL FOLDER, FOLDER holding one run folder per sample
namespace eval mismatch {
    variable band 0.01
    variable limit_us 20.0

    # a VREF on the band edge stays inside despite rounding
    variable rounding 1e-9
}

proc mismatch::fail {message} {
    return -code error -errorcode {MISMATCH INPUT} $message
}

# VREF and its target on the last row of a startup trace
proc mismatch::final_state {path} {
    if {![file exists $path]} {
        fail "no trace $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        fail "no rows in $path"
    }
    set fields [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 2]]
            || ![string is double -strict [lindex $fields 3]]} {
        fail "last row of $path is not four numbers"
    }
    return [lrange $fields 2 3]
}

proc mismatch::outside {vref target} {
    variable band
    variable rounding
    return [expr {abs($vref - $target) > ($band + $rounding) * $target}]
}

proc mismatch::start_time {path} {
    if {![file exists $path]} {
        fail "no post log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^t_start_us = (\S+)$} $text -> value] || ![string is double -strict $value]} {
        fail "no t_start_us in $path"
    }
    return $value
}

proc mismatch::tally {folder} {
    variable limit_us
    set runs [lsort -dictionary [glob -nocomplain -types d -directory $folder *_sample_*]]
    if {[llength $runs] == 0} {
        fail "no sample folders in $folder"
    }
    set ended 0
    set slow 0
    set worst -1.0
    set worst_run ""
    set lowest {}
    foreach run $runs {
        lassign [final_state [file join $run startup.txt]] vref target
        if {[outside $vref $target]} {
            incr ended
        }
        set time [start_time [file join $run post.log]]
        if {$time > $limit_us} {
            incr slow
        }
        if {$time > $worst} {
            set worst $time
            set worst_run [file tail $run]
        }
        set ratio [expr {$vref / $target}]
        if {$lowest eq "" || $ratio < $lowest} {
            set lowest $ratio
        }
    }
    return [list runs [llength $runs] ended_outside $ended over_limit $slow \
        worst_us [format %.2f $worst] worst_run $worst_run \
        lowest_final_pct [format %.2f [expr {($lowest - 1) * 100}]]]
}

if {[info exists argv0] && [file tail $argv0] eq "mismatch.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh mismatch.tcl LABEL FOLDER"
        exit 2
    }
    lassign $argv label folder
    if {[catch {mismatch::tally $folder} result]} {
        puts stderr "mismatch: $result"
        exit 1
    }
    puts "$label [join $result { }]"
}
