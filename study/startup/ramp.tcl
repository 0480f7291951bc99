package require Tcl 8.6

set library [file join \
    [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A/libs.tech/combined]

# the ss_cold header of sign-off
set header_lines {
    "* run at ss, 1.62 V, -40 C, res high, cap high"
    ".param MC_MM_SWITCH=0"
    ".param MC_PR_SWITCH=0"
    ".param corner_factor=1"
    ".param process_mc_factor=1"
    ".param mismatch_factor=1"
}
set header_files {
    continuous/parameters_fet_ss.spice
    continuous/parameters_res_high.spice
    continuous/parameters_cap_high.spice
    continuous/models_global.spice
    continuous/models_fet.spice
    continuous/models_bjt.spice
    continuous/models_diodes.spice
    continuous/models_resistors.spice
    continuous/models_capacitors.spice
    corners/ss.spice
    corners/ss/specialized_cells.spice
    rescap/res_high__cap_high.spice
    rescap/res_high__cap_high__lin.spice
}
set header_tail {".option seed=1" ".temp -40" ".param vdd=1.62"}

# CX brings X up to the capacitance of the D2 node, 855 fF at this corner
set fix_line "XCX x VDD sky130_fd_pr__cap_mim_m3_1 W=19.3 L=19.3 MF=1 m=1"
set fix_threshold 10e-3

set variants {
    schematic {"schematic" {}}
    no_wells {"without XDW1 and XDW2" {no_wells}}
    cap_x {"with CX from VDD to X" {cap_x}}
}

set ramp_columns {
    time v(vdd) v(xdut.x) v(xdut.y) v(xdut.d2) v(xdut.vg) v(vref)
    i(v.xdut.vpair_x) i(v.xdut.vpair_y) i(v.xdut.vmirror_x) i(v.xdut.vmirror_y)
}
set cap_columns {
    frequency cap_well_x_zero cap_well_x cap_well_d2_zero cap_well_d2
    cap_unit_x cap_unit_d2
}

proc fail {message} {
    puts stderr "ramp.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# netlist

proc read_netlist {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path: continuation before the first line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    set starts [lsearch -all -regexp $lines {^\.subckt bandgap }]
    set ends [lsearch -all -regexp $lines {^\.ends}]
    if {[llength $starts] != 1 || [llength $ends] != 1} {
        fail "$path does not hold exactly the subcircuit bandgap"
    }
    return $lines
}

proc instance {lines name} {
    set found [lsearch -all -regexp $lines "^$name "]
    if {[llength $found] != 1} {
        fail "netlist has [llength $found] instances $name"
    }
    return [lindex $found 0]
}

# moves one terminal of an instance onto a new node after checking the old one
proc reconnect {lines name position node new} {
    set index [instance $lines $name]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[lindex $fields $position] ne $node} {
        fail "$name terminal $position is [lindex $fields $position], not $node"
    }
    lset fields $position $new
    lset lines $index [join $fields]
    return $lines
}

proc parameter {line name} {
    if {![regexp "\\s$name=(\\S+)" $line -> value]} {
        fail "no $name in: $line"
    }
    return $value
}

# zero-volt probes count the ramp current that the input pair gates and the
# mirror drains put into X and Y
proc variant_netlist {lines edits} {
    global fix_line
    set lines [reconnect $lines XMPX 2 x pair_x]
    set lines [reconnect $lines XMPY 2 y pair_y]
    set lines [reconnect $lines XM1 1 x mirror_x]
    set lines [reconnect $lines XM3 1 x mirror_x]
    set lines [reconnect $lines XM2 1 y mirror_y]
    set added {
        "Vpair_x x pair_x 0"
        "Vpair_y y pair_y 0"
        "Vmirror_x x mirror_x 0"
        "Vmirror_y y mirror_y 0"
    }
    foreach edit $edits {
        switch $edit {
            no_wells {
                foreach name {XDW1 XDW2} {
                    set lines [lreplace $lines [instance $lines $name] [instance $lines $name]]
                }
            }
            cap_x {
                lappend added $fix_line
            }
            default {
                fail "unknown edit $edit"
            }
        }
    }
    set end [lsearch -regexp $lines {^\.ends}]
    return "[join [linsert $lines $end {*}$added] \n]\n"
}

# one well junction and one element unit of each side as subcircuits
proc parts {lines} {
    set text ""
    foreach {name side} {XDW1 x XDW2 d2} {
        set fields [regexp -all -inline {\S+} [lindex $lines [instance $lines $name]]]
        if {[lrange $fields 1 2] ne [list VSS $side]} {
            fail "$name is not from VSS to $side"
        }
        append text ".subckt well_$side substrate well\n"
        append text "XDW substrate well [join [lrange $fields 3 end]]\n.ends\n"
    }
    foreach {name side} {XMD1 x XMD2 d2} {
        set fields [regexp -all -inline {\S+} [lindex $lines [instance $lines $name]]]
        if {[lrange $fields 1 4] ne [list $side $side VSS $side]} {
            fail "$name is not an element on $side"
        }
        set fields [lrange $fields 5 end]
        foreach key {mult m} {
            set fields [lsearch -all -inline -not -regexp $fields "^$key="]
        }
        append text ".subckt unit_$side node ground\n"
        append text "XMD node node ground node [join $fields] mult=1 m=1\n.ends\n"
    }
    return $text
}

proc units {lines name} {
    return [parameter [lindex $lines [instance $lines $name]] m]
}

# run folder

proc header {} {
    global library header_lines header_files header_tail
    set lines $header_lines
    foreach name $header_files {
        set path [file join $library $name]
        if {![file isfile $path]} {
            fail "$path is missing"
        }
        lappend lines ".include $path"
    }
    return "[join [concat $lines $header_tail] \n]\n"
}

proc simulate {folder lines edits deck} {
    file mkdir $folder
    foreach name {ramp.txt caps.txt ramp.log} {
        file delete [file join $folder $name]
    }
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    write_text [file join $folder models.spice] [header]
    write_text [file join $folder bandgap.cir] [variant_netlist $lines $edits]
    write_text [file join $folder parts.spice] [parts $lines]
    file copy -force $deck [file join $folder ramp.spice]

    set log [file join $folder ramp.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b ramp.spice >& ramp.log}]
    cd $here
    set text [read_text $log]
    if {$status} {
        fail "ngspice failed in $folder:\n[join [lrange [split $text \n] end-20 end] \n]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {error} $line]} {
            fail "$log: $line"
        }
    }
}

# wrdata tables

proc read_columns {path names} {
    set names [regexp -all -inline {\S+} $names]
    set rows [split [string trim [read_text $path]] \n]
    set header [string tolower [regexp -all -inline {\S+} [lindex $rows 0]]]
    if {$header ne $names} {
        fail "$path has columns $header, not $names"
    }
    foreach name $names {
        set column($name) {}
    }
    foreach row [lrange $rows 1 end] {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $names]} {
            fail "$path: garbled row: $row"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                fail "$path: not a number: $value"
            }
            if {[regexp -nocase {nan|inf} $value]} {
                fail "$path: not a finite number: $value"
            }
            lappend column($name) $value
        }
    }
    return [lmap name $names {set column($name)}]
}

# time at which a trace first rises above level, interpolated
proc first_above {times values level} {
    set k 0
    foreach time $times value $values {
        if {$value > $level} {
            if {$k == 0} {
                return $time
            }
            return [between [lindex $times $k-1] [lindex $values $k-1] $time $value $level]
        }
        incr k
    }
    return ""
}

# time after which a trace stays below level: 0 if never at or above it,
# empty if still there at the end
proc stays_below {times values level} {
    set last -1
    set k 0
    foreach value $values {
        if {$value >= $level} {
            set last $k
        }
        incr k
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == [llength $values] - 1} {
        return ""
    }
    set next [expr {$last + 1}]
    return [between [lindex $times $last] [lindex $values $last] \
        [lindex $times $next] [lindex $values $next] $level]
}

proc between {time0 value0 time1 value1 level} {
    if {$value1 == $value0} {
        return $time1
    }
    return [expr {$time0 + ($level - $value0) * double($time1 - $time0) / ($value1 - $value0)}]
}

proc ramp_figures {path} {
    global ramp_columns
    lassign [read_columns $path $ramp_columns] \
        times vdd x y d2 vg vref pair_x pair_y mirror_x mirror_y
    if {[llength $times] < 2} {
        fail "$path holds fewer than two rows"
    }

    set difference {}
    set headroom {}
    foreach vx $x vy $y supply $vdd gate $vg {
        lappend difference [expr {$vy - $vx}]
        lappend headroom [expr {$supply - $gate}]
    }
    set peak [lindex $difference 0]
    set peak_time [lindex $times 0]
    foreach time $times value $difference {
        if {$value > $peak} {
            set peak $value
            set peak_time $time
        }
    }

    set final [lindex $vref end]
    set band {}
    foreach value $vref {
        lappend band [expr {0.01 * abs($final) - abs($value - $final)}]
    }
    set outside [lmap value $band {expr {-$value}}]

    # end of the ramp, where VDD first reaches its final value
    set supply [lindex $vdd end]
    set end 0
    while {[lindex $vdd $end] < $supply - 1e-6} {
        incr end
    }

    return [dict create \
        peak $peak \
        peak_time $peak_time \
        above [first_above $times $difference 10e-3] \
        below [stays_below $times $difference 1e-3] \
        vg_low [first_above $times $headroom 0.1] \
        vg_far [first_above $times $headroom 0.3] \
        vref_first [first_above $times $band 0.0] \
        vref_last [stays_below $times $outside 0.0] \
        vref_final $final \
        end_x [lindex $x $end] \
        end_y [lindex $y $end] \
        end_d2 [lindex $d2 $end] \
        pair_x [expr {-[lindex $pair_x $end]}] \
        pair_y [expr {-[lindex $pair_y $end]}] \
        mirror_x [expr {-[lindex $mirror_x $end]}] \
        mirror_y [expr {-[lindex $mirror_y $end]}] \
        final_x [lindex $x end] \
        final_d2 [lindex $d2 end]]
}

proc cap_figures {path} {
    global cap_columns
    set figures {}
    foreach name [lrange $cap_columns 1 end] column [lrange [read_columns $path $cap_columns] 1 end] {
        if {[llength $column] != 1} {
            fail "$path does not hold exactly one row"
        }
        dict set figures $name $column
    }
    return $figures
}

# reStructuredText

proc list_table {title header rows} {
    puts ".. list-table:: $title"
    puts "   :header-rows: 1"
    puts ""
    foreach row [linsert $rows 0 $header] {
        set mark "*"
        foreach cell $row {
            puts [string trimright "   $mark - $cell"]
            set mark " "
        }
    }
    puts ""
}

proc micro {value} {
    if {$value eq ""} {
        return "not within the run"
    }
    return [format "%.2f us" [expr {$value * 1e6}]]
}

proc femto {value} {
    return [format "%.0f fF" [expr {$value * 1e15}]]
}

proc report {results caps counts titles} {
    set rows {}
    dict for {name figures} $results {
        dict with figures {
            lappend rows [list [dict get $titles $name] \
                [format "%.1f mV" [expr {$peak * 1e3}]] [micro $peak_time] \
                [expr {$above eq "" ? "never" : [micro $above]}] [micro $below]]
        }
    }
    list_table "V(Y) - V(X)" {
        Variant Largest At "Above +10 mV from" "Below +1 mV after"
    } $rows

    set rows {}
    dict for {name figures} $results {
        dict with figures {
            lappend rows [list [dict get $titles $name] \
                [micro $vg_low] [micro $vg_far] [micro $vref_first] [micro $vref_last] \
                [format "%.4f V" $vref_final]]
        }
    }
    list_table "vg and VREF" {
        Variant "VDD - V(vg) above 0.1 V" "VDD - V(vg) above 0.3 V"
        "VREF first within 1 %" "VREF last outside 1 %" "VREF at 30 us"
    } $rows

    set rows {}
    dict for {name figures} $results {
        dict with figures {
            lappend rows [list [dict get $titles $name] \
                [format "%.3f V" $end_x] [format "%.3f V" $end_y] [format "%.3f V" $end_d2] \
                [format "%.2f uA" [expr {$pair_x * 1e6}]] [format "%.2f uA" [expr {$pair_y * 1e6}]] \
                [format "%.3f uA" [expr {$mirror_x * 1e6}]] [format "%.3f uA" [expr {$mirror_y * 1e6}]]]
        }
    }
    list_table "Nodes and currents at the end of the ramp" {
        Variant "V(X)" "V(Y)" "V(D2 node)" "MPX gate into X" "MPY gate into Y"
        "M1 and M3 into X" "M2 into Y"
    } $rows

    set figures [dict get $results schematic]
    set final_x [format "%.3f V" [dict get $figures final_x]]
    set final_d2 [format "%.3f V" [dict get $figures final_d2]]
    dict with caps {
        set total_x [expr {$cap_well_x + [dict get $counts x] * $cap_unit_x}]
        set total_d2 [expr {$cap_well_d2 + [dict get $counts d2] * $cap_unit_d2}]
        set rows [list \
            [list "ps2dn XDW1 on X" "0 V" [femto $cap_well_x_zero]] \
            [list "ps2dn XDW1 on X" $final_x [femto $cap_well_x]] \
            [list "ps2dn XDW2 on D2 node" "0 V" [femto $cap_well_d2_zero]] \
            [list "ps2dn XDW2 on D2 node" $final_d2 [femto $cap_well_d2]] \
            [list "one element unit of D1" $final_x [femto $cap_unit_x]] \
            [list "one element unit of D2" $final_d2 [femto $cap_unit_d2]] \
            [list "X, XDW1 and [dict get $counts x] units" $final_x [femto $total_x]] \
            [list "D2 node, XDW2 and [dict get $counts d2] units" $final_d2 [femto $total_d2]] \
            [list "D2 node less X" "" [femto [expr {$total_d2 - $total_x}]]]]
    }
    list_table "Capacitance to ground at -40 \u00b0C, schematic at 30 us" {Item Bias Capacitance} $rows
}

# tests source the procedures without running the study
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh ramp.tcl NETLIST BUILD"
        exit 2
    }
    lassign $argv netlist build
    fconfigure stdout -encoding utf-8
    set deck [file join [file dirname [file normalize [info script]]] ramp.spice]
    set lines [read_netlist $netlist]
    set counts [dict create x [units $lines XMD1] d2 [units $lines XMD2]]

    set results {}
    set titles {}
    dict for {name variant} $variants {
        lassign $variant title edits
        if {$name eq "cap_x" && [dict get $results schematic peak] <= $fix_threshold} {
            continue
        }
        set folder [file join $build $name]
        simulate $folder $lines $edits $deck
        dict set results $name [ramp_figures [file join $folder ramp.txt]]
        dict set titles $name $title
    }
    set caps [cap_figures [file join $build schematic caps.txt]]
    report $results $caps $counts $titles
    if {![dict exists $results cap_x]} {
        puts "V(Y) - V(X) stays within [format %.0f [expr {$fix_threshold * 1e3}]] mV, so no fix was run."
    }
}
