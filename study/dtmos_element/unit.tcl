source [file join [file dirname [file normalize [info script]]] .. .. magic snerra.tcl]

load dtmos_unit
set out [open [lindex $argv end] w]
foreach {unit w nf} {separate 20 1 shared 10 2} {
    set def [snerra::device_def sky130_fd_pr__nfet_01v8 w $w l 1 nf $nf m 1 guard 0 \
        topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]
    load $def
    select top cell
    set bbox [lmap v [box values] {snerra::snap_um [magic::i2u $v]}]
    puts $out "$unit bbox $bbox"
    foreach layer {ndiff poly metal1} {
        puts $out "$unit $layer [snerra::layer_bbox $layer {*}$bbox]"
    }
    load dtmos_unit
}
close $out
quit -noprompt
