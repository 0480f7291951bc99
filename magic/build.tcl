# magic -dnull -noconsole -rcfile magic/magicrc magic/build.tcl CELL OUTDIR
set cell [lindex $argv end-1]
set out [lindex $argv end]
source [file join [file dirname [info script]] snerra.tcl]
source [file join [file dirname [info script]] $cell.tcl]

file mkdir $out/mag $out/gds
cellname rename (UNNAMED) $cell
load $cell
set layout [draw_cell]
select top cell
drc check
drc catchup
set errors [drc listall count total]
puts "layout $cell: [dict get $layout bbox] drc=$errors"
dict for {net place} [dict get $layout terminals] {
    puts "terminal $net: $place"
}
foreach {rule boxes} [drc listall why] {
    puts "drc: $rule ([llength $boxes] places)"
}
gds write $out/gds/$cell.gds
save $out/mag/$cell.mag
quit -noprompt
