package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -outfile $env(SNERRA_RESULTS) -verbose {pass body error}
fconfigure [outputChannel] -buffering line

source [file join $root magic snerra.tcl]

# helpers for the test files
set fresh_count 0

proc fresh {} {
    load snerra_test_[incr ::fresh_count]
    return [cellname list self]
}

# paint, labels, subcells and properties of the edit cell. A label alone
# leaves the bounding box as it is, so the selection listing is part of
# the state.
proc cell_state {} {
    set cell [cellname list self]
    select top cell
    set bbox [box values]
    box -20000um -20000um 20000um 20000um
    select area
    set content [what -list]
    select clear
    return [list $cell [cellname list children $cell] $bbox $content [property]]
}

# runs a call that must fail in a new empty cell and passes its error on,
# unless the call changed the cell
proc rejected {script} {
    fresh
    set before [cell_state]
    set code [catch {uplevel 1 $script} result]
    if {[cell_state] ne $before} {
        return -code error "edit cell changed by a rejected call ($result)"
    }
    return -code $code $result
}

# draws in a new cell and returns its DRC errors
proc clean {script} {
    fresh
    uplevel 1 $script
    snerra::drc_errors
}

# exit status, output and error message of tclsh run on its own
proc study_exec {args} {
    set status 0
    if {[catch {exec tclsh {*}$args > study_out.txt 2> study_err.txt} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return [list crashed $message {}]
        }
    }
    set texts {}
    foreach name {study_out.txt study_err.txt} {
        set channel [open $name]
        lappend texts [string trim [read $channel]]
        close $channel
        file delete $name
    }
    return [list $status {*}$texts]
}

# exit status, printed lines and error message of a check run on its own
proc check_run {check args} {
    lassign [study_exec [file join $::root check $check.tcl] {*}$args] status output errors
    if {$status eq "crashed"} {
        return [list crashed $output]
    }
    return [list $status [split $output \n] $errors]
}

# the result of a script run in a child tclsh that has sourced a study
# script. A Tcl error is printed with its error code and ends the child
# with status 1, as the ramp study's own fail does.
proc study_call {script body} {
    set channel [open study_driver.tcl w]
    puts $channel [list source $script]
    puts $channel [list set body $body]
    puts $channel {
        if {[catch $body result options]} {
            puts stderr "[dict get $options -errorcode]: $result"
            exit 1
        }
        puts -nonewline $result
    }
    close $channel
    set result [study_exec study_driver.tcl]
    file delete study_driver.tcl
    return $result
}

proc symmetric {items} {
    set last [expr {[llength $items] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        if {[lindex $items $i] ne [lindex $items [expr {$last - $i}]]} {
            return 0
        }
    }
    return 1
}

proc tally {items} {
    set counts [dict create]
    foreach item $items {
        dict incr counts $item
    }
    return [lsort -stride 2 -integer [dict get $counts]]
}

proc near {values expected {tolerance 0.01}} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values want $expected {
        if {![string is double -strict $value] || abs($value - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}

proc labels_at {x y} {
    box ${x}um ${y}um ${x}um ${y}um
    select area
    set names [lmap label [lindex [what -list] 1] {lindex $label 0}]
    select clear
    return $names
}

# each test cell is drawn once, in its own cell
proc test_cell {name} {
    global cells root
    if {![info exists cells($name)]} {
        load snerra_$name
        source [file join $root magic $name.tcl]
        set cells($name) [list [cellname list self] [draw_cell]]
    }
    lassign $cells($name) cell layout
    load $cell
    return $layout
}

proc terminal_problems {layout} {
    lassign [dict get $layout bbox] x0 y0 x1 y1
    set problems {}
    dict for {net place} [dict get $layout terminals] {
        lassign $place x y layer
        if {[llength $place] != 3 || ![string is double -strict $x] || ![string is double -strict $y]} {
            lappend problems "$net: bad place '$place'"
        } elseif {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1} {
            lappend problems "$net: $x $y outside the bbox"
        }
        if {$layer ni {metal1 metal2 metal3}} {
            lappend problems "$net: layer '$layer'"
        }
    }
    return $problems
}

proc missing_labels {layout} {
    set missing {}
    dict for {net place} [dict get $layout terminals] {
        lassign $place x y
        if {$net ni [labels_at $x $y]} {
            lappend missing $net
        }
    }
    return $missing
}

# an error in the test file itself still ends magic, so the runner
# sees the missing results instead of a hung session
if {[catch {source $env(SNERRA_TEST)} message]} {
    puts [outputChannel] "## error: [string map {\n { }} $message]"
}
puts [outputChannel] "## complete"
close [outputChannel]
quit -noprompt
