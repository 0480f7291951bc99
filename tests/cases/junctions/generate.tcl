# tclsh tests/cases/junctions/generate.tcl
set here [file dirname [file normalize [info script]]]
set mark "* written by tests/cases/junctions/generate.tcl"

proc write_case {folder name lines {ending \n}} {
    file mkdir [file join $::here $folder]
    set channel [open [file join $::here $folder $name.spice] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines \n]$ending
    close $channel
}

# schematics as xschem writes their lvs view
proc schematic {cell ports devices} {
    return [list $::mark "** sch_path: $cell" ".subckt $cell $ports" "*.PININFO" {*}$devices .ends]
}

proc device {name nets model l w nf drawn {copies {mult=1 m=1}}} {
    lassign $drawn as ps ad pd
    set line "$name $nets sky130_fd_pr__$model L=$l W=$w"
    if {$nf ne ""} {
        append line " nf=$nf"
    }
    return "$line ad=$ad as=$as pd=$pd ps=$ps sa=0 sb=0 sd=0 $copies"
}

set m1 [device XM1 {A G VSS VSS} nfet_01v8 1 20 2 {2.9 20.58 5.8 41.16}]
set m2 [device XM2 {B G VSS VSS} nfet_01v8_lvt 0.5 8 2 {1.16 8.58 2.32 17.16} "mult=2\n+ m=2"]
set m3 [device XM3 {C G VDD VDD} pfet_01v8 0.5 2 "" {0.58 4.58 0.58 4.58}]
set mx [device XMX {VSS VSS VSS VSS} nfet_01v8 1 20 2 {2.9 20.58 5.8 41.16}]
set ports {A B C G VDD VSS}
set small [schematic small $ports [list $m1 $m2 $m3 $mx]]

write_case schematic small $small
write_case schematic tiny [schematic tiny {A G VSS} \
    [list [device XM1 {A G VSS VSS} nfet_01v8 0.15 0.84 2 {0.1218 1.42 0.2436 2.84}]]]
write_case schematic expression [schematic small $ports [list \
    [string map {ad=5.8 "ad='int((nf+1)/2) * W/nf * 0.29'"} $m1] $m2 $m3 $mx]]
set m2a [device XM2A {B G VSS VSS} nfet_01v8_lvt 0.5 8 2 {1.16 8.58 2.32 17.16}]
set m2b [device XM2B {B G VSS VSS} nfet_01v8_lvt 0.5 8 2 {1.16 8.58 2.32 17.16}]
write_case schematic parallel [schematic small $ports [list $m1 $m2a $m2b $m3 $mx]]
write_case schematic parallel_unequal [schematic small $ports [list $m1 $m2a \
    [string map {as=1.16 as=1.2} $m2b] $m3 $mx]]
write_case schematic dummies [schematic small $ports [list $mx]]
write_case schematic truncated [lrange $small 0 end-2] ""

# extractions as magic writes them, one line a finger
proc finger {name nets model w l ad pd as ps} {
    return "$name $nets sky130_fd_pr__$model ad=$ad pd=$pd as=$as ps=$ps w=$w l=$l"
}

proc extracted {cell ports fingers} {
    return [list $::mark "* $cell, extracted by Magic" ".subckt $cell $ports" {*}$fingers \
        "Cw0 A VSS 1.2e-15" ".ends $cell"]
}

proc f1 {name {values {2.9 20.58 1.45 10.29}} {nets {A G VSS VSS}}} {
    return [finger $name $nets nfet_01v8 10 1 {*}$values]
}

proc f2 {name {values {1.16 8.58 0.58 4.29}} {nets {B G VSS VSS}}} {
    return [finger $name $nets nfet_01v8_lvt 4 0.5 {*}$values]
}

set clean [list [f1 X0] [f1 X1] [f2 X2] [f2 X3] [f2 X4] [f2 X5] \
    [finger X6 {C G VDD VDD} pfet_01v8 2 0.5 0.58 4.58 0.58 4.58] \
    [finger X7 {VSS VSS VSS VSS} nfet_01v8 10 1 2.9 20.58 8.7 51.45] \
    [finger X8 {VSS VSS VSS VSS} nfet_01v8 10 1 2.9 20.58 0 0]]

proc change {lines args} {
    foreach {index line} $args {
        if {$line eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $line
        }
    }
    return $lines
}

proc write_extracted {name fingers {cell small}} {
    write_case extracted $name [extracted $cell $::ports $fingers]
}

# accepted
write_extracted clean $clean
write_extracted swapped [change $clean \
    1 [f1 X1 {1.45 10.29 2.9 20.58} {VSS G A VSS}] \
    3 [f2 X3 {0.58 4.29 1.16 8.58} {VSS G B VSS}] \
    5 [f2 X5 {0.58 4.29 1.16 8.58} {VSS G B VSS}]]
write_extracted as_inside [change $clean 0 [f1 X0 {2.9 20.58 1.4644 10.29}] 1 [f1 X1 {2.9 20.58 1.4356 10.29}]]
write_extracted as_inside_reversed [change $clean 0 [f1 X0 {2.9 20.58 1.4356 10.29}] 1 [f1 X1 {2.9 20.58 1.4644 10.29}]]
write_extracted suffixes [change $clean \
    0 [finger X0 {A G VSS VSS} nfet_01v8 0.00001meg 1000m 2900m 0.02058k 1450000u 10.29e12p] \
    1 [finger X1 {A G VSS VSS} nfet_01v8 10 1 2.9E0 20580M 1.45 10.29] \
    2 [finger X2 {B G VSS VSS} nfet_01v8_lvt 4 0.5 1.16e-9g 8.58e-12t 0.58e9n 4.29e15f] \
    7 [finger X7 {VSS VSS VSS VSS} nfet_01v8 10 1 2.9 20.58 8.7 0.05145K]]

# mismatches
write_extracted zero_source [change $clean 0 [f1 X0 {2.9 20.58 2.9 20.58}] 1 [f1 X1 {2.9 20.58 0 0}]]
write_extracted as_high [change $clean 0 [f1 X0 {2.9 20.58 1.4646 10.29}]]
write_extracted as_low [change $clean 1 [f1 X1 {2.9 20.58 1.4354 10.29}]]
write_extracted ad_high_swapped [change $clean 1 [f1 X1 {1.45 10.29 2.93 20.58} {VSS G A VSS}]]
write_extracted missing_finger [change $clean 5 ""]
write_extracted extra_finger [linsert $clean 6 [f2 X9]]

proc tiny {as} {
    return [list [finger X0 {A G VSS VSS} nfet_01v8 0.42 0.15 0.1218 1.42 $as 0.71] \
        [finger X1 {A G VSS VSS} nfet_01v8 0.42 0.15 0.1218 1.42 0.0609 0.71]]
}
write_case extracted abs_inside [extracted tiny {A G VSS} [tiny 0.0618]]
write_case extracted abs_outside [extracted tiny {A G VSS} [tiny 0.062]]

# inputs that fail
write_extracted no_device [linsert $clean 6 [f2 X9 {1.16 8.58 0.58 4.29} {A G B VSS}]]
write_extracted other_width [change $clean 2 [finger X2 {B G VSS VSS} nfet_01v8_lvt 4.1 0.5 1.16 8.58 0.58 4.29]]
write_extracted no_finger [change $clean 6 ""]
write_extracted garbled [change $clean 1 [f1 X1 {2.9 20.58 1.4x5 10.29}]]
write_extracted three_terminals [change $clean 3 [f2 X3 {1.16 8.58 0.58 4.29} {B G VSS}]]
write_extracted broken_parameter [change $clean 4 [string map {ps=4.29 ps} [f2 X4]]]
write_extracted merged [change $clean 6 "[lindex $clean 6] m=2"]
write_extracted other_cell $clean large
write_case extracted no_subckt [lreplace [extracted small $ports $clean] 2 2]
set cut [extracted small $ports $clean]
write_case extracted truncated [lreplace [lrange $cut 0 7] end end [string range [lindex $cut 7] 0 40]] ""
write_extracted dummies [lrange $clean 7 8]
write_case extracted empty {} ""
