set review_script [file join $root study bandgap_review review.tcl]
set review_netlist [file join $root tests cases review bandgap.spice]

# exit status, output and error message of tclsh run on its own
proc review_exec {args} {
    set status 0
    if {[catch {exec tclsh {*}$args > review_out.txt 2> review_err.txt} message options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return [list crashed $message {}]
        }
    }
    set texts {}
    foreach name {review_out.txt review_err.txt} {
        set channel [open $name]
        lappend texts [read $channel]
        close $channel
        file delete $name
    }
    lassign $texts output errors
    return [list $status $output [string trim $errors]]
}

# a script run in a child tclsh that has sourced review.tcl
proc review_call {script} {
    set channel [open review_driver.tcl w]
    puts $channel [list source $::review_script]
    puts $channel $script
    close $channel
    lassign [review_exec review_driver.tcl] status output errors
    return [list $status [split [string trimright $output \n] \n] $errors]
}

proc review_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc review_write {name lines {ending \n}} {
    set path [file join [pwd] $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines \n]$ending
    close $channel
    return $path
}

# netlists

proc review_variant {netlist args} {
    review_exec $::review_script netlist $netlist variant {*}$args
}

# instance and continuation lines of the only subcircuit
proc review_body {text} {
    set lines [split $text \n]
    set start [lsearch -glob $lines .subckt*]
    set end [lsearch -glob $lines .ends*]
    lmap line [lrange $lines $start+1 $end-1] {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line
    }
}

# lines the edits removed and added, each as often as it occurs
proc review_diff {netlist args} {
    lassign [review_variant $netlist {*}$args] status output errors
    if {$status != 0} {
        return [list $status {} {} $errors]
    }
    set counts [dict create]
    foreach line [review_body [review_read $netlist]] {
        dict incr counts $line
    }
    set added {}
    foreach line [review_body $output] {
        if {[dict exists $counts $line] && [dict get $counts $line] > 0} {
            dict incr counts $line -1
        } else {
            lappend added $line
        }
    }
    set removed {}
    dict for {line count} $counts {
        lappend removed {*}[lrepeat $count $line]
    }
    return [list $status $removed $added $errors]
}

proc review_instances {text pattern} {
    lsearch -all -inline -regexp [review_body $text] "^$pattern "
}

# mult and m of one instance, from its own line and its continuations
proc review_counts {text name} {
    set counts {}
    set inside 0
    foreach line [review_body $text] {
        if {[string index $line 0] ne "+"} {
            set inside [expr {[regexp -inline {\S+} $line] eq [list $name]}]
        }
        if {$inside} {
            lappend counts {*}[lsearch -all -inline -regexp [regexp -all -inline {\S+} $line] {^(mult|m)=}]
        }
    }
    return $counts
}

# a copy of the case netlist with one piece of text replaced
proc review_derive {name old new} {
    set text [review_read $::review_netlist]
    if {[string first $old $text] < 0} {
        error "'$old' is not in the case netlist"
    }
    review_write $name.spice [list [string map [list $old $new] $text]] ""
}

test review-bank-3 {bank_3 keeps three R0T units across d2 and r0t} -body {
    review_diff $review_netlist bank_3
} -result {0 {{XR0T[4] d2 r0t VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR0T[3] d2 r0t VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1}} {} {}}

test review-bank-3-units {the three units are numbered 2 to 0} -body {
    lassign [review_variant $review_netlist bank_3] status output errors
    list $status [lmap line [review_instances $output {XR0T\[\d+\]}] {join [lrange $line 0 2]}] $errors
} -result {0 {{XR0T[2] d2 r0t} {XR0T[1] d2 r0t} {XR0T[0] d2 r0t}} {}}

test review-bank-0 {bank_0 removes the bank and ties XR0[0] to d2} -body {
    review_diff $review_netlist bank_0
} -result {0 {{XR0[0] r0t r0_[9] VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR0T[4] d2 r0t VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR0T[3] d2 r0t VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR0T[2] d2 r0t VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR0T[1] d2 r0t VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR0T[0] d2 r0t VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1}} {{XR0[0] d2 r0_[9] VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1}} {}}

test review-bank-garbled {bank_x has no unit count} -body {
    review_variant $review_netlist bank_x
} -result {1 {} {review.tcl: no unit count in edit bank_x}}

test review-bank-reversed {a bank unit across r0t and d2 is refused} -body {
    review_variant [review_derive reversed {XR0T[4] d2 r0t} {XR0T[4] r0t d2}] bank_3
} -result {1 {} {review.tcl: XR0T[4] is not across d2 and r0t}}

test review-r1-39 {r1_39 drops XR1[0] and XR2[0] and ties the new bottom units to VSS} -body {
    review_diff $review_netlist r1_39
} -result {0 {{XR1[1] r1_[39] r1_[38] VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR1[0] VSS r1_[39] VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR2[1] r2_[39] r2_[38] VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR2[0] VSS r2_[39] VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1}} {{XR1[1] VSS r1_[38] VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1} {XR2[1] VSS r2_[38] VSS sky130_fd_pr__res_high_po_0p69 L=39.3 mult=1 m=1}} {}}

test review-r1-40 {r1_40 changes nothing but the title and the name} -body {
    lassign [review_variant $review_netlist r1_40] status output errors
    set lines [split [string trimright $output \n] \n]
    list $status [lrange $lines 0 1] [lindex $lines end] \
        [expr {[review_body $output] eq [review_body [review_read $review_netlist]]}] $errors
} -result {0 {{* bandgap with r1_40} {.subckt variant VDD VSS VREF IREF}} {.ends variant} 1 {}}

test review-r1-41 {r1_41 is one unit past the chain} -body {
    review_variant $review_netlist r1_41
} -result {1 {} {review.tcl: R1 has 40 units and cannot be cut to 41}}

test review-r1-1 {r1_1 keeps the top unit of each chain, tied to VSS} -body {
    lassign [review_variant $review_netlist r1_1] status output errors
    list $status [lmap line [review_instances $output {XR[12]\[\d+\]}] {join [lrange $line 0 2]}] $errors
} -result {0 {{XR1[39] VSS x} {XR2[39] VSS y}} {}}

test review-r1-0 {r1_0 is one unit short of any chain} -body {
    review_variant $review_netlist r1_0
} -result {1 {} {review.tcl: R1 has 40 units and cannot be cut to 0}}

test review-r1-bank {the trim point r1_39 bank_20 as the study builds it} -body {
    lassign [review_diff $review_netlist r1_39 bank_20] status removed added errors
    list $status [llength $removed] [lmap line $added {join [lrange $line 0 2]}] $errors
} -result {0 4 {{XR1[1] VSS r1_[38]} {XR2[1] VSS r2_[38]} {XR0T[19] d2 r0t} {XR0T[18] d2 r0t} {XR0T[17] d2 r0t} {XR0T[16] d2 r0t} {XR0T[15] d2 r0t} {XR0T[14] d2 r0t} {XR0T[13] d2 r0t} {XR0T[12] d2 r0t} {XR0T[11] d2 r0t} {XR0T[10] d2 r0t} {XR0T[9] d2 r0t} {XR0T[8] d2 r0t} {XR0T[7] d2 r0t} {XR0T[6] d2 r0t} {XR0T[5] d2 r0t}} {}}

test review-unknown-edit {an edit the procedure does not know} -body {
    review_variant $review_netlist no_m4
} -result {1 {} {review.tcl: unknown edit no_m4}}

test review-half-d2 {half_d2 halves mult and m of XMD2, 24 to 12} -body {
    review_diff $review_netlist half_d2
} -result {0 {{+ mult=24 m=24}} {{+ mult=12 m=12}} {}}

test review-half-d2-split {mult on the instance line and m on its continuation} -body {
    set netlist [review_derive split "sd=0\n+ mult=24 m=24" "sd=0 mult=24\n+ m=24"]
    lassign [review_variant $netlist half_d2] status output errors
    list $status [review_counts $output XMD2] [review_counts $output XMD1] $errors
} -result {0 {mult=12 m=12} {mult=3 m=3} {}}

test review-half-d2-odd {XMD2 with an odd count} -body {
    review_variant [review_derive odd "+ mult=24 m=24" "+ mult=23 m=23"] half_d2
} -result {1 {} {review.tcl: XMD2 has mult=23, an odd count}}

test review-half-d2-unequal {XMD2 with mult and m apart} -body {
    review_variant [review_derive unequal "+ mult=24 m=24" "+ mult=24 m=12"] half_d2
} -result {1 {} {review.tcl: XMD2 lacks equal mult and m}}

test review-row-wells {row_wells sets area and perim of XDW1 and XDW2} -body {
    review_diff $review_netlist row_wells
} -result {0 {{XDW1 VSS x sky130_fd_pr__model__parasitic__diode_ps2dn area=1197.45 perim=196.08} {XDW2 VSS d2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1197.45 perim=196.08}} {{XDW1 VSS x sky130_fd_pr__model__parasitic__diode_ps2dn area=1265.45 perim=228.08} {XDW2 VSS d2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1265.45 perim=228.08}} {}}

test review-no-m3 {no_m3 removes M3 and its continuation} -body {
    lassign [review_diff $review_netlist no_m3] status removed added errors
    list $status [lmap line $removed {lindex $line 0}] [lindex $removed end end] $added $errors
} -result {0 {XM3 +} m=1 {} {}}

test review-netlist-missing {no such netlist} -body {
    review_variant [file join [pwd] missing.spice] r1_40
} -match glob -result {1 {} {review.tcl: */missing.spice is missing}}

test review-netlist-empty {a netlist of no bytes} -body {
    review_variant [review_write empty.spice {} ""] r1_40
} -match glob -result {1 {} {review.tcl: */empty.spice does not hold exactly the subcircuit bandgap}}

test review-netlist-other {a netlist with no bandgap subcircuit} -body {
    review_variant [review_derive other ".subckt bandgap " ".subckt core "] r1_40
} -match glob -result {1 {} {review.tcl: */other.spice does not hold exactly the subcircuit bandgap}}

test review-netlist-two {a second subcircuit after bandgap} -body {
    review_variant [review_derive two "\n.ends\n" "\n.ends\n.subckt extra a b\nR1 a b 1k\n.ends\n"] r1_40
} -match glob -result {1 {} {review.tcl: */two.spice does not hold exactly the subcircuit bandgap}}

test review-netlist-usage {a netlist without a subcircuit name} -body {
    review_exec $review_script netlist $review_netlist
} -match glob -result {1 {} {review.tcl: usage: *}}

# box, interpolation and operating point

test review-box-falling {maximum before minimum, 27 C interpolated} -body {
    review_call {puts [format %.4f [review::box {-40 25 30 125} {0.61 0.605 0.604 0.6}]]}
} -result {0 100.2416 {}}

test review-box-rising {the same values in reverse order} -body {
    review_call {puts [format %.4f [review::box {-40 25 30 125} {0.6 0.604 0.605 0.61}]]}
} -result {0 100.2748 {}}

test review-box-sample {27 C a sample} -body {
    review_call {puts [format %.4f [review::box {-40 27 125} {0.599 0.6 0.598}]]}
} -result {0 20.2020 {}}

test review-interpolate-between {a point between two samples} -body {
    review_call {
        puts [format %.4f [review::interpolate {0.0 10.0 20.0} {1.0 2.0 4.0} 15]]
        puts [format %.7f [review::interpolate {25 30} {0.605 0.604} 27]]
    }
} -result {0 {3.0000 0.6046000} {}}

test review-interpolate-integers {whole-number samples, a point between them} -body {
    review_call {puts [format %.4f [review::interpolate {0 10 20} {1 2 4} 15]]}
} -result {0 3.0000 {}}

test review-interpolate-sample {a sample returns its own text} -body {
    review_call {puts [review::interpolate {20 25 30} {6.1e-01 6.01234567e-01 6.2e-01} 25]}
} -result {0 6.01234567e-01 {}}

test review-operating-limits {0.5 and 0.9 V in both orders} -body {
    review_call {
        review::operating {0.5 0.7 0.9} case
        review::operating {0.9 0.7 0.5} case
        puts accepted
    }
} -result {0 accepted {}}

test review-operating-low-first {0.4999 V ahead of the rest} -body {
    review_call {review::operating {0.4999 0.6 0.7} case}
} -result {1 {} {review.tcl: case: VREF from 0.4999 to 0.7000 V, not at its operating point}}

test review-operating-low-last {0.4999 V after the rest} -body {
    review_call {review::operating {0.7 0.6 0.4999} case}
} -result {1 {} {review.tcl: case: VREF from 0.4999 to 0.7000 V, not at its operating point}}

test review-operating-high-first {0.9001 V ahead of the rest} -body {
    review_call {review::operating {0.9001 0.7 0.6} case}
} -result {1 {} {review.tcl: case: VREF from 0.6000 to 0.9001 V, not at its operating point}}

test review-operating-high-last {0.9001 V after the rest} -body {
    review_call {review::operating {0.6 0.7 0.9001} case}
} -result {1 {} {review.tcl: case: VREF from 0.6000 to 0.9001 V, not at its operating point}}

# sweep files

# lines of a wrdata file, vectors by name and formula in t
proc review_lines {columns {first -40} {last 125}} {
    set lines [list [join [linsert [dict keys $columns] 0 " temp-sweep"] "  "]]
    for {set t $first} {$t <= $last} {incr t 5} {
        set line [format "% .8e " $t]
        foreach formula [dict values $columns] {
            append line [format " % .8e " [expr $formula]]
        }
        lappend lines $line
    }
    return $lines
}

set review_line [review_lines {v(vref) {0.6 + 1e-5 * ($t - 27)}}]

proc review_sweep {name lines {ending \n}} {
    set path [review_write $name.txt $lines $ending]
    review_call [string map [list PATH [list $path]] {
        set data [review::sweep PATH]
        puts [llength [dict get $data v(vref)]]
        puts [lindex [dict get $data temp-sweep] end]
    }]
}

test review-sweep-line {a sweep that passes} -body {
    review_sweep line $review_line
} -result {0 {34 125.0} {}}

test review-sweep-missing {no such file} -body {
    review_call [list review::sweep [file join [pwd] missing.txt]]
} -match glob -result {1 {} {review.tcl: */missing.txt is missing}}

test review-sweep-empty {a file of no bytes} -body {
    review_sweep empty {} ""
} -match glob -result {1 {} {review.tcl: */empty.txt is empty}}

test review-sweep-header {the names and no values} -body {
    review_sweep header [lrange $review_line 0 0]
} -match glob -result {1 {} {review.tcl: */header.txt: 0 rows of 2 columns, not as expected}}

test review-sweep-garbled {one line overwritten} -body {
    review_sweep garbled [lreplace $review_line 12 12 " 1.5000%000e+01  5.98x87500e-01 "]
} -match glob -result {1 {} {review.tcl: */garbled.txt, line 13: '1.5000%000e+01' is not a number}}

test review-sweep-short-line {a line without its VREF} -body {
    review_sweep short_line [lreplace $review_line 5 5 " 0.00000000e+00 "]
} -match glob -result {1 {} {review.tcl: */short_line.txt: line 6 holds 1 values for 2 columns}}

test review-sweep-nan {VREF nan at 60 C} -body {
    review_sweep nan [lreplace $review_line 21 21 " 6.00000000e+01  -nan "]
} -match glob -result {1 {} {review.tcl: */nan.txt holds a value that is not finite}}

test review-sweep-inf {VREF inf at 100 C} -body {
    review_sweep inf [lreplace $review_line 29 29 " 1.00000000e+02  inf "]
} -match glob -result {1 {} {review.tcl: */inf.txt holds a value that is not finite}}

test review-sweep-overflow {VREF 1e999, past the largest double} -body {
    review_sweep overflow [lreplace $review_line 29 29 " 1.00000000e+02  1e999 "]
} -match glob -result {1 {} {review.tcl: */overflow.txt holds a value that is not finite}}

test review-sweep-shifted {34 rows from -35 to 130 C} -body {
    review_sweep shifted [review_lines {v(vref) 0.6} -35 130]
} -match glob -result {1 {} {review.tcl: */shifted.txt: temperatures are not -40 to 125 C in 5 C steps}}

test review-sweep-long {35 rows to 130 C} -body {
    review_sweep long [review_lines {v(vref) 0.6} -40 130]
} -match glob -result {1 {} {review.tcl: */long.txt: 35 rows of 2 columns, not as expected}}

test review-sweep-short {33 rows to 120 C} -body {
    review_sweep short [review_lines {v(vref) 0.6} -40 120]
} -match glob -result {1 {} {review.tcl: */short.txt: 33 rows of 2 columns, not as expected}}

# 125 C is allowed 1e-8 + 1.25e-3 C
test review-sweep-near {125.0012 C stands for 125 C} -body {
    review_sweep near [lreplace $review_line end end " 1.25001200e+02  6.00980000e-01 "]
} -result {0 {34 125.0012} {}}

test review-sweep-past {125.0013 C does not} -body {
    review_sweep past [lreplace $review_line end end " 1.25001300e+02  6.00980000e-01 "]
} -match glob -result {1 {} {review.tcl: */past.txt: temperatures are not -40 to 125 C in 5 C steps}}

test review-sweep-no-temperature {the temperature under another name} -body {
    review_sweep renamed [lreplace $review_line 0 0 " temperature  v(vref)"]
} -match glob -result {1 {} {review.tcl: */renamed.txt has no column temp-sweep}}

# run 7 and run 8 reports

# a report table, its header titles first, cells cut at the right edges of the titles
proc review_table {lines} {
    set header [lindex $lines 1]
    set spans [regexp -all -inline -indices {\S+(?: \S+)*} $header]
    set table [list [lmap span $spans {string range $header {*}$span}]]
    foreach line [lrange $lines 2 end] {
        if {$line eq ""} break
        set start 0
        set row {}
        foreach span $spans {
            set end [lindex $span 1]
            lappend row [string trim [string range $line $start $end]]
            set start [expr {$end + 1}]
        }
        lappend table $row
    }
    return $table
}

proc review_report {command build} {
    lassign [review_call [list review::$command [file join [pwd] $build]]] status lines errors
    if {$status != 0} {
        return [list $status $lines $errors]
    }
    list $status [lindex $lines 0] [review_table $lines] $errors
}

# box of a line in ppm/C is its slope over VREF at 27 C
set review_ptat {
    v(vref_full_low) 0.7
    v(vref_half_low) {0.6 + 3.6006e-5 * ($t - 27)}
    v(vref_full_nominal) {0.7 + 4.2007e-5 * ($t - 27)}
    v(vref_half_nominal) {0.6 + 3.5994e-5 * ($t - 27)}
    v(vref_full_high) {0.7 - 4.1993e-5 * ($t - 27)}
    v(vref_half_high) {0.6 - 3.6006e-5 * ($t - 27)}
}

test review-ptat-verdict {yes only where the 12-unit box exceeds 60 ppm/C} -body {
    review_write ptat_verdict/ptat/ptat.txt [review_lines $review_ptat]
    review_report ptat_report ptat_verdict
} -result {0 {Run 7, tempco with D2 at 24 and at 12 of its units, tt} {{{VDD (V)} {VREF 27 C, 24 (V)} {box, 24 (ppm/C)} {VREF 27 C, 12 (V)} {box, 12 (ppm/C)} {12 above 60 ppm/C}} {1.62 0.700000 0.00 0.600000 60.01 yes} {1.80 0.700000 60.01 0.600000 59.99 no} {1.98 0.700000 59.99 0.600000 60.01 yes}} {}}

test review-ptat-missing {a build folder without the PTAT run} -body {
    file mkdir ptat_missing
    review_report ptat_report ptat_missing
} -match glob -result {1 {} {review.tcl: */ptat_missing/ptat/ptat.txt is missing}}

test review-ptat-column {the 12-unit vector at 1.98 V left out} -body {
    review_write ptat_column/ptat/ptat.txt [review_lines [dict remove $review_ptat v(vref_half_high)]]
    review_report ptat_report ptat_column
} -match glob -result {1 {} {review.tcl: */ptat.txt has no column v(vref_half_high)}}

test review-ptat-operating {the 12-unit VREF at 0.45 V} -body {
    review_write ptat_operating/ptat/ptat.txt [review_lines [dict replace $review_ptat v(vref_half_nominal) 0.45]]
    review_report ptat_report ptat_operating
} -match glob -result {1 {} {review.tcl: */ptat.txt: VREF from 0.4500 to 0.4500 V, not at its operating point}}

# each point a line whose box is its place in the list of trim points
set review_trim {
    v(vref_40_0) {0.701 + 0.701e-6 * ($t - 27)}
    v(vref_40_4) {0.702 + 2 * 0.702e-6 * ($t - 27)}
    v(vref_40_5) {0.703 + 3 * 0.703e-6 * ($t - 27)}
    v(vref_40_6) {0.704 + 4 * 0.704e-6 * ($t - 27)}
    v(vref_39_0) {0.705 + 5 * 0.705e-6 * ($t - 27)}
    v(vref_39_20) {0.706 + 6 * 0.706e-6 * ($t - 27)}
    v(vref_39_40) {0.707 + 7 * 0.707e-6 * ($t - 27)}
}
set review_trim_table {{{R1 = R2 (units)} {R0T bank} {R0 (units)} {R1 / R0} {step (%)} {VREF 27 C (V)} {box (ppm/C)}} {39 20 10.050 3.8806 {} 0.706000 6.00} {39 40 10.025 3.8903 0.25 0.707000 7.00} {39 none 10.000 3.9000 0.25 0.705000 5.00} {40 4 10.250 3.9024 0.06 0.702000 2.00} {40 5 10.200 3.9216 0.49 0.703000 3.00} {40 6 10.167 3.9344 0.33 0.704000 4.00} {40 none 10.000 4.0000 1.67 0.701000 1.00}}

test review-trim-order {points sorted by R1 / R0 with the step from the one before} -body {
    review_write trim_order/trim/trim.txt [review_lines $review_trim]
    review_report trim_report trim_order
} -result [list 0 {Run 8, trim points of R1 and the R0T bank, tt, 1.8 V, R0 of 10 units plus the bank} \
    $review_trim_table {}]

test review-trim-reversed {the vectors written in reverse order} -body {
    review_write trim_reversed/trim/trim.txt [review_lines [concat {*}[lreverse [lmap {name formula} $review_trim {list $name $formula}]]]]
    review_report trim_report trim_reversed
} -result [list 0 {Run 8, trim points of R1 and the R0T bank, tt, 1.8 V, R0 of 10 units plus the bank} \
    $review_trim_table {}]

test review-trim-column {the point r1_39 bank_40 left out} -body {
    review_write trim_column/trim/trim.txt [review_lines [dict remove $review_trim v(vref_39_40)]]
    review_report trim_report trim_column
} -match glob -result {1 {} {review.tcl: */trim.txt has no column v(vref_39_40)}}

cleanupTests
