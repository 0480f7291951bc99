# magic -dnull -noconsole -rcfile magic/magicrc magic/build.tcl CELL OUTDIR
set cell [lindex $argv end-1]
set out [lindex $argv end]
source [file join [file dirname [info script]] snerra.tcl]
source [file join [file dirname [info script]] $cell.tcl]

file mkdir $out/mag $out/gds
cellname rename (UNNAMED) $cell
load $cell
set layout [draw_cell]

# the GDS is written before any DRC run, because every later CIF pass of
# this Magic leaves the precision resistor implants (RPM, URPM) out
gds write $out/gds/$cell.gds
set errors [snerra::drc_errors]
puts "layout $cell: [dict get $layout bbox] drc=[llength $errors]"
dict for {net place} [dict get $layout terminals] {
    puts "terminal $net: $place"
}
foreach error $errors {
    puts "drc: $error"
}
save $out/mag/$cell.mag

# The device cells go beside the layout, so that its .mag loads whole.
# They are saved after it, because a cell saved into another folder than
# its parent is named by its full path in the parent's file.
foreach child [cellname list children] {
    load $child
    save $out/mag/$child.mag
}
quit -noprompt
