set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# listed misses: a test name, then the reason
set misses [dict create]
set listing [file join $tests misses.txt]
if {[file exists $listing]} {
    set channel [open $listing]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

proc expected_tests {file} {
    set channel [open $file]
    set names [regexp -all -inline -line {^test\s+(\S+)} [read $channel]]
    close $channel
    return [lmap {line name} $names {set name}]
}

proc run_magic {file scratch results} {
    global env root tests
    file delete -force $scratch
    file mkdir $scratch
    set env(SNERRA_TEST) $file
    set env(SNERRA_RESULTS) $results
    set command [list magic -dnull -noconsole -rcfile [file join $root magic magicrc] \
        [file join $tests magic_main.tcl]]
    # hang guard only: the longest file, the size sweep, takes about a
    # minute on two cores, and a slow machine must not fail it
    if {[auto_execok timeout] ne ""} {
        set command [list timeout 900 {*}$command]
    }
    set here [pwd]
    cd $scratch
    set code [catch {exec {*}$command < /dev/null > magic.log 2>@1} message]
    cd $here
    if {$code} {
        return [list 1 [lindex $::errorCode 0] [string trim $message]]
    }
    return {0 {} {}}
}

set passed 0
set failed 0
set listed {}
set broken {}
set files [lsort [glob -nocomplain -directory $tests *.test]]
if {[llength $files] == 0} {
    lappend broken "no test files in $tests"
}

foreach file $files {
    set base [file rootname [file tail $file]]
    set expected [expected_tests $file]
    if {[llength [lsort -unique $expected]] != [llength $expected]} {
        lappend broken "$base: repeated test names"
    }
    set scratch [file join $root build tests $base]
    set results [file join $scratch results.txt]
    lassign [run_magic $file $scratch $results] crashed why message
    if {$crashed} {
        lappend broken "$base: magic ended with $why $message"
    }

    set lines {}
    if {[file exists $results]} {
        set channel [open $results]
        set lines [split [read $channel] \n]
        close $channel
    }
    set outcome [dict create]
    set complete 0
    foreach line $lines {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict set outcome $name pass
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set outcome $name fail
        } elseif {$line eq "## complete"} {
            set complete 1
        } elseif {[string match "## error:*" $line]} {
            lappend broken "$base: [string range $line 3 end]"
        } elseif {[string match "## note:*" $line]} {
            puts "$base: [string range $line 9 end]"
        }
    }
    if {!$complete} {
        lappend broken "$base: magic did not finish the test file"
    }
    if {$crashed || !$complete} {
        set log [file join $scratch magic.log]
        if {[file exists $log]} {
            puts "---- last lines of $log"
            puts [exec tail -n 20 $log]
        }
    }

    # failure blocks from tcltest, printed for unlisted failures
    set printing {}
    foreach line $lines {
        if {$printing eq ""} {
            if {[regexp {^==== (\S+) .*FAILED$} $line -> name]
                    && [dict exists $outcome $name] && ![dict exists $misses $name]} {
                set printing $name
                puts $line
            }
        } else {
            puts $line
            if {$line eq "==== $printing FAILED"} {
                set printing {}
                puts ""
            }
        }
    }

    foreach name $expected {
        if {![dict exists $outcome $name]} {
            puts "no result: $name"
            incr failed
        } elseif {[dict get $outcome $name] eq "pass"} {
            incr passed
            if {[dict exists $misses $name]} {
                puts "listed miss now passes, remove it from tests/misses.txt: $name"
            }
        } elseif {[dict exists $misses $name]} {
            lappend listed $name
        } else {
            incr failed
        }
    }
    set extra [dict filter $outcome script {name result} {expr {$name ni $expected}}]
    if {[dict size $extra] > 0} {
        lappend broken "$base: results for tests not found in the file: [dict keys $extra]"
    }
}

foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach problem $broken {
    puts "error: $problem"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
