# magic -dnull -noconsole -rcfile magic/magicrc tests/cases/guardring/generate.tcl
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname [file dirname $here]]] magic snerra.tcl]

proc grow {box amount} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $amount}] [expr {$y0 - $amount}] \
        [expr {$x1 + $amount}] [expr {$y1 + $amount}]]
}

# the four sides of a ring of width 0.5 with the given outer edge
proc sides {outer} {
    lassign $outer x0 y0 x1 y1
    return [list [list $x0 $y0 [expr {$x0 + 0.5}] $y1] [list [expr {$x1 - 0.5}] $y0 $x1 $y1] \
        [list $x0 $y0 $x1 [expr {$y0 + 0.5}]] [list $x0 [expr {$y1 - 0.5}] $x1 $y1]]
}

proc erase_box {layers box} {
    snerra::set_box {*}$box
    erase $layers
}

# a small pair in its ring, p+ around nfets or n+ around pfets
proc draw_base {kind} {
    load ring_base_$kind
    set device [expr {$kind eq "p" ? "nfet_01v8" : "pfet_01v8"}]
    set layout [snerra::ccpair $device 1 0.5 2 ABBA]
    set grown [expr {$kind eq "p" ? 0.125 : 0.2}]
    return [dict create cell ring_base_$kind tags [property] \
        outer [grow [dict get $layout bbox] -$grown] box [lrange [lindex [property] 0 1] 1 end]]
}

# a flat copy of the base, to be changed and saved as a case
proc start_case {base name {tagged 1}} {
    load [dict get $base cell]
    flatten ring_$name
    load ring_$name
    if {$tagged} {
        foreach pair [dict get $base tags] {
            property {*}$pair
        }
    }
}

proc save_case {name} {
    global here
    save [file join $here ring_$name.mag]
}

proc write_text {name text} {
    global here
    set channel [open [file join $here ring_$name.mag] w]
    puts -nonewline $channel $text
    close $channel
}

set p [draw_base p]
set n [draw_base n]
lassign [dict get $p outer] x0 y0 x1 y1
set ymid [expr {($y0 + $y1) / 2.0}]
set xmid [expr {($x0 + $x1) / 2.0}]

start_case $p intact
save_case intact

start_case $n intact_n
save_case intact_n

# one grid step cut through the left side, and through the top side
start_case $p gap
erase_box * [list $x0 $ymid [expr {$x0 + 0.5}] [expr {$ymid + 0.005}]]
save_case gap

start_case $p gap_top
erase_box * [list $xmid [expr {$y1 - 0.5}] [expr {$xmid + 0.005}] $y1]
save_case gap_top

# tap kept but its contact taken out over 1.2 um of the top side
start_case $p uncontacted
set stretch [list [expr {$xmid - 0.6}] [expr {$y1 - 0.5}] [expr {$xmid + 0.6}] $y1]
erase_box psubdiffcont $stretch
snerra::paint_box psubdiff {*}$stretch
save_case uncontacted

# n+ ring in the substrate around the nfets
start_case $p wrong_type
foreach side [sides [dict get $p outer]] {
    erase_box psubdiff,psubdiffcont $side
}
snerra::draw_ring n [dict get $p outer] 0.5
erase_box nwell [grow [dict get $p outer] 0.2]
save_case wrong_type

# n-well over the right side of a p+ ring. Magic turns p+ tap under a
# newly painted n-well into n+ tap, so the painted case holds a ring that
# is part n+, and the one with p+ tap in the n-well is written as text.
set well [list [expr {$x1 - 0.7}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]]
start_case $p well_painted
snerra::paint_box nwell {*}$well
save_case well_painted

# n-well taken from under part of the left side of an n+ ring
start_case $n out_of_well
lassign [dict get $n outer] a0 b0 a1 b1
erase_box nwell [list [expr {$a0 - 0.2}] [expr {$b0 + 2.0}] [expr {$a0 + 0.7}] [expr {$b0 + 4.0}]]
save_case out_of_well

start_case $p no_ring
foreach side [sides [dict get $p outer]] {
    erase_box * $side
}
save_case no_ring

# a ring whose inner edge lies exactly at the reach, and one grid step past it
foreach {name distance} {within 6.0 past 6.005} {
    start_case $p $name
    foreach side [sides [dict get $p outer]] {
        erase_box * $side
    }
    snerra::guardring p [grow [dict get $p box] $distance] 0.5 S
    save_case $name
}

start_case $p untagged 0
save_case untagged

# The intact ring as a subcell, placed off the origin and tagged in its
# parent. The parent is saved first, because a cell already saved into
# a folder is named by its full path in a parent saved after it.
start_case $p child 0
load ring_in_child
snerra::set_box 20 10 20 10
getcell ring_child child 0 0
lassign [dict get $p box] a0 b0 a1 b1
property snerra_ring_pair [list p {*}[lmap v [list [expr {$a0 + 20}] [expr {$b0 + 10}] \
    [expr {$a1 + 20}] [expr {$b1 + 10}]] {snerra::snap_um $v}]]
save_case in_child
load ring_child
save_case child

start_case $p bad_tag 0
property snerra_ring_pair {p 2.0 1.5 wide 8.69}
save_case bad_tag

# a cell with no paint of its own, only a stored DRC check area
set channel [open [file join $here ring_intact.mag]]
set intact [read $channel]
close $channel
set lines [split $intact \n]
set header [lrange $lines 0 3]
set properties [lrange $lines [lsearch -exact $lines "<< properties >>"] end]
write_text no_paint [join [concat $header [list "<< checkpaint >>" "rect 0 0 2596 2038"] $properties] \n]

set record "rect [lmap v $well {expr {round($v * 200)}}]"
write_text wrong_well [join [concat $header [list "<< nwell >>" $record] [lrange $lines 4 end]] \n]

write_text no_kit [string map {"tech sky130A" "tech nokit"} $intact]
write_text bad_section [string map {"<< psubdiff >>" "<< psubdif >>"} $intact]
write_text not_magic "GDSII stream, not a Magic layout\n"

# the first half of the records, as left by an interrupted write
write_text truncated [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]\n

# records overwritten in the middle of the file
set middle [expr {[llength $lines] / 2}]
write_text garbled [join [concat [lrange $lines 0 $middle] \
    [list "rect 812 -40 8#1 @@x" "~~ 0 0 0 zz" "rec 19 1 24"] \
    [lrange $lines [expr {$middle + 4}] end]] \n]

quit -noprompt
