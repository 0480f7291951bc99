package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. tables.tcl]

namespace eval review {
    # hand figure of run 1, resistors in unit resistors, R0 can take a fraction
    variable r0_units 10.2
    variable r1_units 40
    variable r3_units 15
    variable slope_per_decade 71.8e-3
    variable start_share 0.125
    variable output_ratio 3
    variable injected 10e-9

    variable library [file join \
        [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A/libs.tech/combined]

    # process, supply, temperature and passive corner
    variable corners {
        tt           {tt 1.8 27 {}}
        ss           {ss 1.8 27 {}}
        ff           {ff 1.8 27 {}}
        sf           {sf 1.8 27 {}}
        fs           {fs 1.8 27 {}}
        ss_cold      {ss 1.62 -40 high}
        ff_hot       {ff 1.98 125 low}
        ff_hot_low   {ff 1.62 125 high}
        ss_cold_high {ss 1.98 -40 low}
    }
    variable loop_corners {tt ss_cold ff_hot ff_hot_low ss_cold_high}
    variable process_corners {tt ss ff sf fs}

    # deep n-well per node of the plan with each well in one row of 12 units
    variable row_plan {1265.45 228.08}

    # trim points of run 8, R1 = R2 in units and the R0T bank, 0 for none
    variable trims {{40 0} {40 4} {40 5} {40 6} {39 0} {39 20} {39 40}}

    # mismatch groups by instance name, the rest holds every other instance
    variable groups {
        pair {MPX MPY}
        amplifier {MFX MFY MCX MCY MLX MLY RSFX RSFY RLX RLY}
        core {M1 M2 M3 M4 MI RS1 RS2 RS4 RSI R0 R0T R1 R2 R3 MD1 MD2 MDX}
    }
    variable group_titles {
        pair "input pair"
        amplifier "folding and load"
        core core
        rest "rest (bias, tail, kick)"
    }
    variable budget {pair "about 0.42" amplifier "at most 0.3" core 0.46 rest ""}
    variable budget_total "about 0.7"

    variable model_files {
        continuous/models_fet.spice
        continuous/models_resistors.spice
        continuous/models_capacitors.spice
        continuous/models_diodes.spice
        rescap/sky130_fd_pr__model__res.model.spice
    }
    variable suffix _matched

    variable temperatures {}
    for {set step 0} {$step <= 33} {incr step} {
        lappend temperatures [expr {-40.0 + $step * 5.0}]
    }
    variable startup_variants {
        vref_schematic schematic
        vref_no_m3 "without M3"
        vref_no_mk "without MK"
        vref_no_start "without M3 and MK"
    }
    variable samples 300

    # supplies of run 7 by instance suffix
    variable supplies {low 1.62 nominal 1.8 high 1.98}
    variable tempco_limit 60
}

proc review::fail {message} {
    puts stderr "review.tcl: $message"
    exit 1
}

proc review::words {line} {
    return [regexp -all -inline {\S+} $line]
}

proc review::read_lines {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {$text eq ""} {
        return {}
    }
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    return [split $text \n]
}

# corner header, written as sign-off writes its own

proc review::header {corner mismatch} {
    variable corners
    variable library
    if {![dict exists $corners $corner]} {
        fail "unknown corner $corner"
    }
    lassign [dict get $corners $corner] process supply temperature passives
    set title "* run at $process, [format %g $supply] V, $temperature C"
    if {$passives ne ""} {
        append title ", res $passives, cap $passives"
        set passive _$passives
        set rescap res_${passives}__cap_$passives
    } else {
        set passive _nom
        set rescap res_typical__cap_typical
    }
    set lines [list $title \
        ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach name [list \
            continuous/parameters_fet_$process.spice \
            continuous/parameters_res$passive.spice \
            continuous/parameters_cap$passive.spice \
            continuous/models_global.spice \
            continuous/models_fet.spice \
            continuous/models_bjt.spice \
            continuous/models_diodes.spice \
            continuous/models_resistors.spice \
            continuous/models_capacitors.spice \
            corners/$process.spice \
            corners/$process/specialized_cells.spice \
            rescap/$rescap.spice \
            rescap/${rescap}__lin.spice] {
        set path [file join $library $name]
        if {![file isfile $path]} {
            fail "$path is missing"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp $temperature" ".param vdd=[format %g $supply]"
    return "[join $lines \n]\n"
}

# netlist variants

proc review::read_netlist {path} {
    set lines [read_lines $path]
    set starts {}
    set ends {}
    set k 0
    foreach line $lines {
        set lower [string tolower $line]
        if {[string match .subckt* $lower]} {
            lappend starts $k
        }
        if {[string match .ends* $lower]} {
            lappend ends $k
        }
        incr k
    }
    if {[llength $starts] != 1 || [llength $ends] != 1
            || [lindex [words [lindex $lines [lindex $starts 0]]] 1] ne "bandgap"} {
        fail "$path does not hold exactly the subcircuit bandgap"
    }
    set start [lindex $starts 0]
    set end [lindex $ends 0]

    set instances {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {[string index $line 0] eq "+"} {
            if {![llength $instances]} {
                fail "$path: continuation before the first instance"
            }
            set more [lindex $instances end 1]
            lappend more $line
            lset instances end 1 $more
        } elseif {[string trim $line] ne "" && [string index $line 0] ne "*"} {
            lappend instances [list [words $line] {}]
        }
    }
    return [list [lrange [words [lindex $lines $start]] 2 end] $instances]
}

proc review::base_name {fields} {
    return [string toupper [regsub {\[\d+\]$} [string range [lindex $fields 0] 1 end] ""]]
}

proc review::find {instances name} {
    set found {}
    set index 0
    foreach item $instances {
        if {[base_name [lindex $item 0]] eq $name} {
            lappend found $index
        }
        incr index
    }
    if {![llength $found]} {
        fail "no instance $name in the netlist"
    }
    return $found
}

proc review::exact {instances name} {
    set index [lsearch -exact -index {0 0} $instances $name]
    if {$index < 0} {
        fail "no instance $name in the netlist"
    }
    return $index
}

proc review::replace_node {name index position old new} {
    upvar 1 $name instances
    set fields [lindex $instances $index 0]
    if {[lindex $fields $position] ne $old} {
        fail "[lindex $fields 0] has [lindex $fields $position] where $old was expected"
    }
    lset instances $index 0 $position $new
}

proc review::group_of {name} {
    variable groups
    dict for {group members} $groups {
        if {$name in $members} {
            return $group
        }
    }
    return rest
}

proc review::device_models {instances} {
    set models {}
    foreach item $instances {
        set fields [lindex $item 0]
        if {[string index [lindex $fields 0] 0] in {X x}} {
            foreach field [lrange $fields 1 end] {
                if {[string match sky130_fd_pr__* $field]} {
                    lappend models $field
                }
            }
        }
    }
    return [lsort -unique $models]
}

# mult and m of one instance halved, on its own line or on a continuation
proc review::halve_units {name instance} {
    upvar 1 $name instances
    lassign [lindex $instances $instance] fields more
    set counts {}
    set lines [list $fields]
    foreach line $more {
        lappend lines [words $line]
    }
    set edited {}
    foreach line $lines {
        set words {}
        foreach word $line {
            if {[regexp {^(mult|m)=(\d+)$} $word -> key count]} {
                dict set counts $key $count
                if {$count % 2} {
                    fail "[lindex $fields 0] has $word, an odd count"
                }
                set word $key=[expr {$count / 2}]
            }
            lappend words $word
        }
        lappend edited $words
    }
    if {![dict exists $counts mult] || ![dict exists $counts m]
            || [dict get $counts mult] != [dict get $counts m]} {
        fail "[lindex $fields 0] lacks equal mult and m"
    }
    lset instances $instance 0 [lindex $edited 0]
    lset instances $instance 1 [lmap words [lrange $edited 1 end] {join $words " "}]
}

proc review::count_of {edit} {
    if {![regexp {^[a-z0-9]+_(\d+)$} $edit -> count]} {
        fail "no unit count in edit $edit"
    }
    return [scan $count %d]
}

# R0T as a bank of count parallel units, bypassed for 0
proc review::trim_bank {instances count} {
    set bank [find $instances R0T]
    set unit [lindex $instances [lindex $bank 0] 0]
    if {[lrange $unit 1 2] ne {d2 r0t}} {
        fail "[lindex $unit 0] is not across d2 and r0t"
    }
    set kept {}
    foreach item $instances {
        if {[base_name [lindex $item 0]] ne "R0T"} {
            lappend kept $item
        }
    }
    if {$count == 0} {
        replace_node kept [exact $kept {XR0[0]}] 1 r0t d2
        return $kept
    }
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        lappend kept [list [lreplace $unit 0 0 XR0T\[$k\]] {}]
    }
    return $kept
}

# R1 and R2 shortened to count units from their VSS end
proc review::trim_r1 {instances count} {
    foreach name {R1 R2} {
        set chain [find $instances $name]
        set units [llength $chain]
        if {$count < 1 || $count > $units} {
            fail "$name has $units units and cannot be cut to $count"
        }
        set drop [expr {$units - $count}]
        set kept {}
        foreach item $instances {
            set fields [lindex $item 0]
            if {[base_name $fields] eq $name
                    && [scan [regsub {^.*\[(\d+)\]$} [lindex $fields 0] {\1}] %d] < $drop} {
                continue
            }
            lappend kept $item
        }
        set instances $kept
        if {$drop} {
            set node [string tolower $name]_\[[expr {$units - $drop}]\]
            replace_node instances [exact $instances X$name\[$drop\]] 1 $node VSS
        }
    }
    return $instances
}

proc review::variant {path name edits} {
    variable groups
    variable group_titles
    variable suffix
    lassign [read_netlist $path] ports instances
    dict for {group members} $groups {
        foreach member $members {
            find $instances $member
        }
    }

    foreach edit $edits {
        switch -glob -- $edit {
            no_m3 - no_mk - no_wells {
                set drop [dict get {no_m3 M3 no_mk MK no_wells {DW1 DW2}} $edit]
                foreach member $drop {
                    find $instances $member
                }
                set kept {}
                foreach item $instances {
                    if {[base_name [lindex $item 0]] ni $drop} {
                        lappend kept $item
                    }
                }
                set instances $kept
            }
            offset {
                # gate of MPX on its own node, the deck puts the offset source between it and x
                replace_node instances [lindex [find $instances MPX] 0] 2 x xg
            }
            split {
                # amplifier output on vgo, mirror gates, MS, MK and CC stay on vg
                foreach member {MCX MLX} {
                    replace_node instances [lindex [find $instances $member] 0] 1 vg vgo
                }
            }
            half_d2 {
                halve_units instances [lindex [find $instances MD2] 0]
            }
            row_wells {
                variable row_plan
                foreach member {DW1 DW2} {
                    set index [lindex [find $instances $member] 0]
                    set fields [lindex $instances $index 0]
                    set sizes [lsearch -all -regexp $fields {^(area|perim)=}]
                    if {[llength $sizes] != 2} {
                        fail "[lindex $fields 0] lacks area and perim"
                    }
                    lassign $row_plan area perimeter
                    lset instances $index 0 [lindex $sizes 0] area=$area
                    lset instances $index 0 [lindex $sizes 1] perim=$perimeter
                }
            }
            bank_* {
                set instances [trim_bank $instances [count_of $edit]]
            }
            r1_* {
                set instances [trim_r1 $instances [count_of $edit]]
            }
            only_* {
                set kept [string range $edit 5 end]
                if {![dict exists $group_titles $kept]} {
                    fail "unknown group $kept"
                }
                set matched [matched_models [device_models $instances]]
                set index 0
                foreach item $instances {
                    set fields [lindex $item 0]
                    if {[group_of [base_name $fields]] ne $kept} {
                        set k 0
                        foreach field $fields {
                            if {$field in $matched} {
                                lset instances $index 0 $k $field$suffix
                            }
                            incr k
                        }
                    }
                    incr index
                }
            }
            default {
                fail "unknown edit $edit"
            }
        }
    }

    set change "no change"
    if {[llength $edits]} {
        set change [join $edits " "]
    }
    set lines [list "* bandgap with $change" ".subckt $name [join $ports " "]"]
    foreach item $instances {
        lassign $item fields more
        lappend lines [join $fields " "] {*}$more
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# kit subcircuits with mismatch off

proc review::definitions {} {
    variable library
    variable model_files
    variable definitions
    if {[info exists definitions]} {
        return $definitions
    }
    set found [dict create]
    foreach name $model_files {
        set path [file join $library $name]
        if {![file isfile $path]} {
            fail "$path is missing"
        }
        set inside 0
        foreach line [read_lines $path] {
            set first ""
            set second ""
            regexp {^\s*(\S+)(?:\s+(\S+))?} $line -> first second
            set first [string tolower $first]
            if {$first eq ".subckt"} {
                set body [list $line]
                set subckt $second
                set inside 1
            } elseif {$inside} {
                lappend body $line
                if {$first eq ".ends"} {
                    if {![dict exists $found $subckt]} {
                        dict set found $subckt $body
                    }
                    set inside 0
                }
            }
        }
    }
    set definitions $found
    return $found
}

proc review::calls {body} {
    set names {}
    foreach line [lrange $body 1 end] {
        set found [words $line]
        if {[llength $found] && [string index [lindex $found 0] 0] in {x X}} {
            foreach word [lrange $found 1 end] {
                if {[string match sky130_fd_pr__* $word]} {
                    lappend names $word
                }
            }
        }
    }
    return [lsort -unique $names]
}

proc review::visit {name library model} {
    upvar 1 $name needed
    if {[dict exists $needed $model]} {
        return [dict get $needed $model]
    }
    if {![dict exists $library $model]} {
        fail "no definition of $model in the kit"
    }
    set body [dict get $library $model]
    set own 0
    foreach line $body {
        if {[string first MC_MM_SWITCH $line] >= 0} {
            set own 1
            break
        }
    }
    set inner 0
    foreach call [calls $body] {
        if {[visit needed $library $call]} {
            set inner 1
        }
    }
    dict set needed $model [expr {$own || $inner}]
    return [dict get $needed $model]
}

proc review::matched_models {models} {
    set library [definitions]
    set needed [dict create]
    foreach model $models {
        visit needed $library $model
    }
    set matched {}
    dict for {model flag} $needed {
        if {$flag} {
            lappend matched $model
        }
    }
    return [lsort $matched]
}

proc review::matched_copies {netlist} {
    variable suffix
    lassign [read_netlist $netlist] ports instances
    set library [definitions]
    set text {}
    foreach model [matched_models [device_models $instances]] {
        set body [dict get $library $model]
        set inner [matched_models [calls $body]]
        lappend text "* $model with mismatch off"
        foreach line $body {
            set found [words $line]
            if {[string tolower [lindex $found 0]] in {.subckt .ends} && [llength $found] > 1} {
                set at [string first $model $line]
                if {$at >= 0} {
                    set line [string replace $line $at \
                        [expr {$at + [string length $model] - 1}] $model$suffix]
                }
            } elseif {[llength $found] && [string index [lindex $found 0] 0] in {x X}} {
                set line [join [lmap word $found {
                    if {$word in $inner} {
                        string cat $word $suffix
                    } else {
                        set word
                    }
                }] " "]
            }
            lappend text [string map {MC_MM_SWITCH 0} $line]
        }
        lappend text ""
    }
    return [join $text \n]
}

# numbers and files

proc review::number {text where} {
    if {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return [scan $text %lf]
    }
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $text]} {
        return $text
    }
    fail "$where: '$text' is not a number"
}

proc review::finite {value} {
    return [expr {![regexp -nocase {^[-+]?(nan|inf|infinity)$} $value]}]
}

proc review::figures {path names} {
    set values [dict create]
    foreach line [read_lines $path] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name text]} {
            dict set values $name [number $text $path]
        }
    }
    set missing [lmap name $names {
        if {[dict exists $values $name]} continue
        set name
    }]
    if {[llength $missing]} {
        fail "$path lacks [join $missing {, }]"
    }
    foreach name $names {
        if {![finite [dict get $values $name]]} {
            fail "$path: $name is not finite"
        }
    }
    return $values
}

proc review::columns {path {rows ""}} {
    set lines [read_lines $path]
    if {![llength $lines]} {
        fail "$path is empty"
    }
    set names [words [lindex $lines 0]]
    set table {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [words $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path: line $line_number holds [llength $fields] values for [llength $names] columns"
        }
        lappend table [lmap field $fields {number $field "$path, line $line_number"}]
    }
    if {![llength $table] || ($rows ne "" && [llength $table] != $rows)} {
        fail "$path: [llength $table] rows of [llength $names] columns, not as expected"
    }
    foreach row $table {
        foreach value $row {
            if {![finite $value]} {
                fail "$path holds a value that is not finite"
            }
        }
    }
    set data [dict create]
    set k 0
    foreach name $names {
        dict set data $name [lsearch -all -inline -index $k -subindices $table *]
        incr k
    }
    return $data
}

proc review::column {data name path} {
    if {![dict exists $data $name]} {
        fail "$path has no column $name"
    }
    return [dict get $data $name]
}

proc review::sweep {path} {
    variable temperatures
    set data [columns $path [llength $temperatures]]
    foreach value [column $data temp-sweep $path] expected $temperatures {
        if {abs($value - $expected) > 1e-8 + 1e-5 * abs($expected)} {
            fail "$path: temperatures are not -40 to 125 C in 5 C steps"
        }
    }
    return $data
}

# linear interpolation, an exact sample returns its own value
proc review::interpolate {abscissae values point} {
    set point [expr {double($point)}]
    set last [expr {[llength $abscissae] - 1}]
    if {$point < [lindex $abscissae 0]} {
        return [lindex $values 0]
    }
    if {$point > [lindex $abscissae end]} {
        return [lindex $values end]
    }
    set j 0
    while {$j < $last && [lindex $abscissae $j+1] <= $point} {
        incr j
    }
    if {$j == $last || [lindex $abscissae $j] == $point} {
        return [lindex $values $j]
    }
    set slope [expr {double([lindex $values $j+1] - [lindex $values $j])
        / ([lindex $abscissae $j+1] - [lindex $abscissae $j])}]
    return [expr {$slope * ($point - [lindex $abscissae $j]) + [lindex $values $j]}]
}

proc review::box {temperature values} {
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    return [expr {($high - $low) / ([interpolate $temperature $values 27.0] * 165.0) * 1e6}]
}

proc review::operating {values path} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low < 0.5 || $high > 0.9} {
        fail [format "%s: VREF from %.4f to %.4f V, not at its operating point" $path $low $high]
    }
}

# summed pairwise in blocks of eight, as numpy sums, to keep the last digits
proc review::pairwise {values first count} {
    if {$count < 8} {
        set total 0.0
        foreach value [lrange $values $first [expr {$first + $count - 1}]] {
            set total [expr {$total + $value}]
        }
        return $total
    }
    if {$count <= 128} {
        lassign [lrange $values $first [expr {$first + 7}]] r0 r1 r2 r3 r4 r5 r6 r7
        set end [expr {$first + $count}]
        set i [expr {$first + 8}]
        for {} {$i < $end - $count % 8} {incr i 8} {
            lassign [lrange $values $i [expr {$i + 7}]] a0 a1 a2 a3 a4 a5 a6 a7
            set r0 [expr {$r0 + $a0}]
            set r1 [expr {$r1 + $a1}]
            set r2 [expr {$r2 + $a2}]
            set r3 [expr {$r3 + $a3}]
            set r4 [expr {$r4 + $a4}]
            set r5 [expr {$r5 + $a5}]
            set r6 [expr {$r6 + $a6}]
            set r7 [expr {$r7 + $a7}]
        }
        set total [expr {(($r0 + $r1) + ($r2 + $r3)) + (($r4 + $r5) + ($r6 + $r7))}]
        for {} {$i < $end} {incr i} {
            set total [expr {$total + [lindex $values $i]}]
        }
        return $total
    }
    set half [expr {$count / 2}]
    set half [expr {$half - $half % 8}]
    return [expr {[pairwise $values $first $half]
        + [pairwise $values [expr {$first + $half}] [expr {$count - $half}]]}]
}

proc review::total {values} {
    return [expr {0.0 + [pairwise $values 0 [llength $values]]}]
}

proc review::mean {values} {
    return [expr {[total $values] / [llength $values]}]
}

proc review::sigma {values} {
    set average [mean $values]
    set squares [lmap value $values {expr {($value - $average) * ($value - $average)}}]
    return [expr {sqrt([total $squares] / ([llength $values] - 1))}]
}

proc review::correlation {first second} {
    set count [llength $first]
    set first_mean [mean $first]
    set second_mean [mean $second]
    set first [lmap value $first {expr {$value - $first_mean}}]
    set second [lmap value $second {expr {$value - $second_mean}}]
    set first_first 0.0
    set first_second 0.0
    set second_second 0.0
    foreach a $first b $second {
        set first_first [expr {$first_first + $a * $a}]
        set first_second [expr {$first_second + $a * $b}]
        set second_second [expr {$second_second + $b * $b}]
    }
    set factor [expr {1.0 / ($count - 1)}]
    set first_sigma [expr {sqrt($first_first * $factor)}]
    set second_sigma [expr {sqrt($second_second * $factor)}]
    set value [expr {$first_second * $factor / $first_sigma / $second_sigma}]
    return [expr {min(1.0, max(-1.0, $value))}]
}

# run 1, injection

proc review::injection_report {build} {
    variable r0_units
    variable r1_units
    variable r3_units
    variable slope_per_decade
    variable start_share
    variable output_ratio
    variable injected
    foreach units [list $r1_units $r3_units] {
        if {![string is entier -strict $units]} {
            fail "R1, R2 and R3 are whole units, not $units"
        }
    }
    set names {vref_base vref_x vref_y shift_x shift_y vx vy m1 m2 m3 m4 unit_ohm}
    set value [figures [file join $build injection injection.log] $names]

    # small-signal core with an ideal amplifier, V(X) = V(Y)
    set unit [dict get $value unit_ohm]
    set r0 [expr {$r0_units * $unit}]
    set r1 [expr {$r1_units * $unit}]
    set r3 [expr {$r3_units * $unit}]
    set current [dict get $value m2]
    set voltage [dict get $value vx]
    set share [expr {1 + $start_share}]
    set slope [expr {$slope_per_decade / log(10)}]
    set d1 [expr {$share * $current - $voltage / $r1}]
    set d2 [expr {$current - $voltage / $r1}]
    set rd1 [expr {$slope / $d1}]
    set rd2 [expr {$slope / $d2}]
    set g_y [expr {1 / $r1 + 1 / ($r0 + $rd2)}]
    set g_x [expr {1 / $r1 + 1 / $rd1}]
    set gain [expr {$output_ratio * $r3}]
    set via_x [expr {$gain * $g_y / ($g_x - $share * $g_y)}]
    set via_y [expr {-$gain / (1 - $share * $g_y / $g_x)}]

    puts "Run 1, hand figure for 10 nA at X and at Y"
    set steps [list \
        [format "unit resistor %.3f kOhm, R0 = %s units = %.1f kOhm, R1 = R2 = %s units = %.1f kOhm, R3 = %s units = %.1f kOhm" \
            [expr {$unit / 1e3}] $r0_units [expr {$r0 / 1e3}] $r1_units [expr {$r1 / 1e3}] \
            $r3_units [expr {$r3 / 1e3}]] \
        [format "I = I(M2) = %.4f uA, V(X) = %.2f mV, M1+M3 carry (1 + %s) I = %.4f uA" \
            [expr {$current * 1e6}] [expr {$voltage * 1e3}] $start_share \
            [expr {$share * $current * 1e6}]] \
        [format "I(D1) = (1 + %s) I - V/R1 = %.4f - %.4f = %.4f uA" \
            $start_share [expr {$share * $current * 1e6}] [expr {$voltage / $r1 * 1e6}] \
            [expr {$d1 * 1e6}]] \
        [format "I(D2) = I - V/R2 = %.4f - %.4f = %.4f uA" \
            [expr {$current * 1e6}] [expr {$voltage / $r1 * 1e6}] [expr {$d2 * 1e6}]] \
        [format "S / ln 10 = %.1f / 2.3026 = %.2f mV per e-fold" \
            [expr {$slope_per_decade * 1e3}] [expr {$slope * 1e3}]] \
        [format "r1 = %.2f mV / %.4f uA = %.2f kOhm, r2 = %.2f mV / %.4f uA = %.2f kOhm" \
            [expr {$slope * 1e3}] [expr {$d1 * 1e6}] [expr {$rd1 / 1e3}] \
            [expr {$slope * 1e3}] [expr {$d2 * 1e6}] [expr {$rd2 / 1e3}]] \
        [format "G_X = 1/R1 + 1/r1 = %.4f + %.4f = %.4f uS" \
            [expr {1 / $r1 * 1e6}] [expr {1 / $rd1 * 1e6}] [expr {$g_x * 1e6}]] \
        [format "G_Y = 1/R2 + 1/(R0 + r2) = %.4f + %.4f = %.4f uS" \
            [expr {1 / $r1 * 1e6}] [expr {1 / ($r0 + $rd2) * 1e6}] [expr {$g_y * 1e6}]] \
        [format "into X: dI = G_Y d / (G_X - (1 + %s) G_Y) = %.4f / (%.4f - %.4f) d = %.4f d" \
            $start_share [expr {$g_y * 1e6}] [expr {$g_x * 1e6}] [expr {$share * $g_y * 1e6}] \
            [expr {$via_x / $gain}]] \
        [format "into Y: dI = -d / (1 - (1 + %s) G_Y / G_X) = -d / (1 - %.4f) = %.4f d" \
            $start_share [expr {$share * $g_y / $g_x}] [expr {$via_y / $gain}]] \
        [format "dVREF = %s R3 dI = %.1f kOhm dI, so %.1f kOhm into X and %.1f kOhm into Y" \
            $output_ratio [expr {$gain / 1e3}] [expr {$via_x / 1e3}] [expr {$via_y / 1e3}]]]
    foreach step $steps {
        puts "  $step"
    }
    puts ""

    set m1 [dict get $value m1]
    set m2 [dict get $value m2]
    set m3 [dict get $value m3]
    set m4 [dict get $value m4]
    set mirror_share [expr {($m1 + $m3) / $m2 - 1}]
    set base [dict get $value vref_base]
    set rows {}
    foreach node {x y} hand [list [expr {$via_x * $injected}] [expr {$via_y * $injected}]] {
        set shift [dict get $value shift_$node]
        lappend rows [list [string toupper $node] [format %.6f $base] \
            [format %.6f [dict get $value vref_$node]] [format %+.3f [expr {$shift * 1e3}]] \
            [format %+.3f [expr {$hand * 1e3}]] [format %.3f [expr {$shift / $hand}]] \
            [format %+.3f [expr {$shift / $injected * 1e-6}]]]
    }
    table "Run 1, VREF with 10 nA injected, tt, 1.8 V, 27 C" \
        {node "VREF without (V)" "VREF with (V)" "shift (mV)" "hand (mV)" "simulated / hand" \
            "mV per nA"} $rows
    table "Run 1, mirror currents at the operating point" \
        {"I(M1) (uA)" "I(M3) (uA)" "I(M2) (uA)" "I(M4) (uA)" "(M1+M3)/M2 - 1" M4/M2} \
        [list [list [format %.4f [expr {$m1 * 1e6}]] [format %.4f [expr {$m3 * 1e6}]] \
            [format %.4f [expr {$m2 * 1e6}]] [format %.4f [expr {$m4 * 1e6}]] \
            [format "%.2f %%" [expr {$mirror_share * 100}]] [format %.4f [expr {$m4 / $m2}]]]]
}

# run 2, start-up devices

proc review::startup_report {build} {
    variable startup_variants
    set path [file join $build startup tempco.txt]
    set data [sweep $path]
    set temperature [column $data temp-sweep $path]
    set rows {}
    foreach {name title} $startup_variants {
        set vref [column $data v($name) $path]
        operating $vref $path
        set row [list $title]
        foreach point {-40 27 125} {
            lappend row [format %.6f [interpolate $temperature $vref $point]]
        }
        lappend row [format %.2f [box $temperature $vref]]
        lappend rows $row
    }
    table "Run 2, tempco with and without the start-up devices, tt, 1.8 V" \
        {variant "VREF -40 C (V)" "VREF 27 C (V)" "VREF 125 C (V)" "box (ppm/C)"} $rows
}

# run 3, deep n-well diodes

proc review::wells_report {build} {
    set path [file join $build wells wells.txt]
    set data [sweep $path]
    set temperature [column $data temp-sweep $path]
    set rows {}
    variable row_plan
    foreach {name title} [list vref_with "with DW1, DW2" \
            vref_row "with wells in one row, [join $row_plan { um2, }] um" vref_without without] {
        set vref [column $data v($name) $path]
        operating $vref $path
        lappend rows [list $title [format %.6f [interpolate $temperature $vref 27]] \
            [format %.6f [interpolate $temperature $vref 125]] \
            [format %.2f [box $temperature $vref]]]
    }
    set without [column $data v(vref_without) $path]
    foreach variant {with row} {
        set difference($variant) [interpolate $temperature \
            [lmap vref [column $data v(vref_$variant) $path] base $without {expr {$vref - $base}}] 125]
    }
    table "Run 3, tempco with and without the ps2dn diodes, tt, 1.8 V, gmin 1e-21, reltol 1e-6" \
        {variant "VREF 27 C (V)" "VREF 125 C (V)" "box (ppm/C)"} $rows
    set diode {dsky130_fd_pr__model__parasitic__diode_ps2dn[id]}
    set leak_x [expr {-[interpolate $temperature [column $data @d.xwith.xdw1.$diode $path] 125]}]
    set leak_d2 [expr {-[interpolate $temperature [column $data @d.xwith.xdw2.$diode $path] 125]}]
    table "Run 3, difference and diode leakage at 125 C" \
        {"with - without (mV)" "one row - without (mV)" "limit (mV)" "DW1 on X (nA)" \
            "DW2 on D2 node (nA)" "DW2 / DW1"} \
        [list [list [format %+.3f [expr {$difference(with) * 1e3}]] \
            [format %+.3f [expr {$difference(row) * 1e3}]] 0.5 \
            [format %.3f [expr {$leak_x * 1e9}]] [format %.3f [expr {$leak_d2 * 1e9}]] \
            [format %.3f [expr {$leak_d2 / $leak_x}]]]]
}

# run 4, mismatch

proc review::sigma_interval {sigma count} {
    # chi-square bounds for 95 %, normal approximation
    set spread [expr {1.96 / sqrt(2 * ($count - 1))}]
    return [list [expr {$sigma / (1 + $spread)}] [expr {$sigma / (1 - $spread)}]]
}

proc review::mismatch_report {build} {
    variable group_titles
    variable budget
    variable budget_total
    variable samples
    lassign [read_netlist [file join $build netlist.spice]] ports instances
    set rest {}
    foreach item $instances {
        set name [base_name [lindex $item 0]]
        if {[group_of $name] eq "rest"} {
            lappend rest $name
        }
    }
    puts "Run 4, the rest group holds [join [lsort -unique $rest] {, }]"
    puts ""

    set results [dict create]
    set expected {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend expected $seed
    }
    foreach group [linsert [dict keys $group_titles] 0 all] {
        set path [file join $build mismatch $group vref.txt]
        set data [columns $path $samples]
        set seeds [lmap seed [column $data seed $path] {expr {int($seed)}}]
        if {[lsort -integer $seeds] ne $expected} {
            fail "$path: seeds are not 1 to $samples"
        }
        set pairs [lmap seed $seeds vref [column $data vref $path] {list $seed $vref}]
        set vref [lsearch -all -inline -index 1 -subindices [lsort -integer -index 0 $pairs] *]
        operating $vref $path
        dict set results $group $vref
    }

    set rows {}
    set squares 0.0
    dict for {group vref} $results {
        set average [mean $vref]
        set spread [sigma $vref]
        set ratio [expr {$spread / $average * 100}]
        lassign [sigma_interval $ratio $samples] low high
        if {$group ne "all"} {
            set squares [expr {$squares + pow($ratio, 2)}]
            set title [dict get $group_titles $group]
            set limit [dict get $budget $group]
        } else {
            set title "every device"
            set limit $budget_total
        }
        lappend rows [list $title [format %.5f $average] [format %.3f [expr {$spread * 1e3}]] \
            [format %.3f $ratio] [format "%.3f to %.3f" $low $high] $limit]
    }
    lappend rows [list "root sum of the four groups" "" "" [format %.3f [expr {sqrt($squares)}]] "" ""]
    table "Run 4, VREF mismatch, tt, 1.8 V, 27 C, seeds 1 to $samples" \
        {"mismatch on" "mean (V)" "sigma (mV)" "sigma/mean (%)" "95 % interval (%)" \
            "budget (%)"} $rows

    # a matched copy still draws its numbers, so a seed gives every device the same draw in every run
    set deviation [dict create]
    dict for {group vref} $results {
        set average [mean $vref]
        dict set deviation $group [lmap value $vref {expr {$value - $average}}]
    }
    set groups [dict keys $group_titles]
    set sum [lrepeat $samples 0.0]
    foreach group $groups {
        set sum [lmap total $sum value [dict get $deviation $group] {expr {$total + $value}}]
    }
    set residual [lmap all [dict get $deviation all] total $sum {expr {$all - $total}}]
    set average [mean [dict get $results all]]
    table "Run 4, sum of the group deviations against every device on, sample by sample" \
        {"sigma of the sum (%)" "rms of every device on minus the sum (mV)"} \
        [list [list [format %.3f [expr {[sigma $sum] / $average * 100}]] \
            [format %.4f [expr {sqrt([mean [lmap value $residual {expr {$value * $value}}]]) * 1e3}]]]]
    set rows {}
    foreach first $groups {
        set row [list $first]
        foreach second $groups {
            lappend row [format %+.3f [correlation [dict get $deviation $first] \
                [dict get $deviation $second]]]
        }
        lappend rows $row
    }
    table "Run 4, sample correlation of the group deviations" [linsert $groups 0 ""] $rows

    set value [figures [file join $build offset offset.log] \
        {gain_schematic gain_no_m3 vref_schematic vref_no_m3}]
    set pair [sigma [dict get $results pair]]
    set gain [dict get $value gain_schematic]
    table "Run 4, gain from an offset at the gate of MPX to VREF, tt, 1.8 V, 27 C" \
        {variant dVREF/dVos "finding 17" "pair sigma / gain (mV)"} \
        [list [list schematic [format %+.3f $gain] 5.7 [format %.3f [expr {$pair / abs($gain) * 1e3}]]] \
            [list "without M3" [format %+.3f [dict get $value gain_no_m3]] 6.3 ""]]
}

# run 5, loop gain

proc review::crossing {path} {
    set data [columns $path]
    set frequency [column $data frequency $path]
    set result [dict create]
    foreach method {blackman middlebrook} {
        set magnitude [column $data ${method}_magnitude $path]
        set phase [column $data ${method}_phase $path]
        set k -1
        for {set i 0} {$i < [llength $magnitude] - 1} {incr i} {
            if {[lindex $magnitude $i] >= 1 && [lindex $magnitude $i+1] < 1} {
                set k $i
                break
            }
        }
        if {[lindex $magnitude 0] <= 1 || $k < 0} {
            fail "$path: the $method loop gain does not fall through 1"
        }
        set here [lindex $magnitude $k]
        set next [lindex $magnitude $k+1]
        set fraction [expr {log($here) / (log($here) - log($next))}]
        set low [lindex $frequency $k]
        set high [lindex $frequency $k+1]
        set crossover [expr {exp(log($low) + $fraction * log($high / $low))}]
        set phase_at [expr {[lindex $phase $k] + $fraction * ([lindex $phase $k+1] - [lindex $phase $k])}]
        dict set result $method [list [expr {20 * log10([lindex $magnitude 0])}] $crossover \
            [expr {180 + $phase_at}]]
    }
    return $result
}

proc review::loop_report {build} {
    variable loop_corners
    set rows {}
    foreach corner $loop_corners {
        set result [crossing [file join $build loop $corner loop.txt]]
        lassign [dict get $result blackman] b_gain b_crossover b_margin
        lassign [dict get $result middlebrook] m_gain m_crossover m_margin
        lappend rows [list $corner \
            [format %.2f $b_gain] [format %.2f [expr {$b_crossover / 1e3}]] [format %.2f $b_margin] \
            [format %.2f $m_gain] [format %.2f [expr {$m_crossover / 1e3}]] [format %.2f $m_margin] \
            [format %+.3f [expr {$m_margin - $b_margin}]]]
    }
    table "Run 5, loop gain by impedance at vg (Blackman) and by double injection at the amplifier output (Middlebrook)" \
        {corner "B dc (dB)" "B fc (kHz)" "B pm (deg)" "M dc (dB)" "M fc (kHz)" "M pm (deg)" \
            "M - B pm (deg)"} $rows
}

# run 6, process corners

proc review::process_report {build} {
    variable process_corners
    set rows {}
    foreach corner $process_corners {
        set path [file join $build process $corner process.txt]
        set data [sweep $path]
        set temperature [column $data temp-sweep $path]
        set vref [column $data v(vref) $path]
        operating $vref $path
        set low [lsearch -exact -real $vref [tcl::mathfunc::min {*}$vref]]
        set high [lsearch -exact -real $vref [tcl::mathfunc::max {*}$vref]]
        set row [list $corner]
        foreach point {-40 27 125} {
            lappend row [format %.6f [interpolate $temperature $vref $point]]
        }
        lappend row [format %.0f [lindex $temperature $low]] [format %.0f [lindex $temperature $high]] \
            [format %.2f [box $temperature $vref]]
        lappend rows $row
    }
    table "Run 6, tempco at the process corners, 1.8 V, nominal resistors and capacitors" \
        {corner "VREF -40 C (V)" "VREF 27 C (V)" "VREF 125 C (V)" "min at (C)" "max at (C)" \
            "box (ppm/C)"} $rows
}

# run 7, PTAT ratio

proc review::ptat_report {build} {
    variable supplies
    variable tempco_limit
    set path [file join $build ptat ptat.txt]
    set data [sweep $path]
    set temperature [column $data temp-sweep $path]
    set rows {}
    dict for {name supply} $supplies {
        set row [list [format %.2f $supply]]
        foreach variant {full half} {
            set vref [column $data v(vref_${variant}_$name) $path]
            operating $vref $path
            set coefficient($variant) [box $temperature $vref]
            lappend row [format %.6f [interpolate $temperature $vref 27]] \
                [format %.2f $coefficient($variant)]
        }
        lappend row [expr {$coefficient(half) > $tempco_limit ? "yes" : "no"}]
        lappend rows $row
    }
    table "Run 7, tempco with D2 at 24 and at 12 of its units, tt" \
        [list "VDD (V)" "VREF 27 C, 24 (V)" "box, 24 (ppm/C)" "VREF 27 C, 12 (V)" \
            "box, 12 (ppm/C)" "12 above $tempco_limit ppm/C"] $rows
}

# run 8, trim points

proc review::trim_report {build} {
    variable trims
    set path [file join $build trim trim.txt]
    set data [sweep $path]
    set temperature [column $data temp-sweep $path]
    set points {}
    foreach trim $trims {
        lassign $trim r1 bank
        set r0 [expr {$bank ? 10.0 + 1.0 / $bank : 10.0}]
        set vref [column $data v(vref_${r1}_$bank) $path]
        operating $vref $path
        lappend points [list [expr {$r1 / $r0}] $r1 $bank $r0 \
            [interpolate $temperature $vref 27] [box $temperature $vref]]
    }
    set rows {}
    set previous {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point ratio r1 bank r0 vref coefficient
        set step ""
        if {$previous ne ""} {
            set step [format %.2f [expr {($ratio / $previous - 1) * 100}]]
        }
        set previous $ratio
        lappend rows [list $r1 [expr {$bank ? $bank : "none"}] [format %.3f $r0] \
            [format %.4f $ratio] $step [format %.6f $vref] [format %.2f $coefficient]]
    }
    table "Run 8, trim points of R1 and the R0T bank, tt, 1.8 V, R0 of 10 units plus the bank" \
        {"R1 = R2 (units)" "R0T bank" "R0 (units)" "R1 / R0" "step (%)" "VREF 27 C (V)" \
            "box (ppm/C)"} $rows
}

proc review::report {build} {
    injection_report $build
    startup_report $build
    wells_report $build
    mismatch_report $build
    loop_report $build
    process_report $build
    ptat_report $build
    trim_report $build
}

proc review::main {arguments} {
    fconfigure stdout -encoding utf-8 -translation lf
    set command [lindex $arguments 0]
    set count [llength $arguments]
    if {$count >= 2 && $command eq "header"} {
        set extra [lrange $arguments 2 end]
        if {$extra ni {{} mismatch}} {
            fail "usage: review.tcl header CORNER \[mismatch\]"
        }
        puts -nonewline [header [lindex $arguments 1] [expr {$extra eq "mismatch"}]]
    } elseif {$count >= 3 && $command eq "netlist"} {
        puts -nonewline [variant [lindex $arguments 1] [lindex $arguments 2] [lrange $arguments 3 end]]
    } elseif {$count == 2 && $command eq "matched"} {
        puts -nonewline [matched_copies [lindex $arguments 1]]
    } elseif {$count == 2 && $command eq "report"} {
        report [lindex $arguments 1]
    } else {
        fail "usage: review.tcl header CORNER \[mismatch\] | netlist FILE NAME \[EDIT...\] |\
            matched FILE | report BUILD"
    }
}

# tests source the procedures without running a command
if {[file normalize $argv0] eq [file normalize [info script]]} {
    review::main $argv
}
