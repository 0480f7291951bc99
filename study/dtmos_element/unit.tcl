source [file join [file dirname [file normalize [info script]]] .. .. magic snerra.tcl]

load dtmos_unit
set def [snerra::device_def sky130_fd_pr__nfet_01v8 w 20 l 1 nf 1 m 1 guard 0 \
    topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]
load $def
select top cell
set bbox [lmap v [box values] {snerra::snap_um [magic::i2u $v]}]

set out [open [lindex $argv end] w]
puts $out "bbox $bbox"
foreach layer {ndiff poly metal1} {
    puts $out "$layer [snerra::layer_bbox $layer {*}$bbox]"
}
close $out
quit -noprompt
