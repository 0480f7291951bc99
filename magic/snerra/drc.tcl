# DRC errors of the edit cell as placed, subcells included, one
# "rule (places)" entry for each broken rule, empty when clean. A subcell
# can hold errors of its own that vanish in place, such as the latch-up
# rules of a lone finger, so only the edit cell's count is taken.
proc snerra::drc_errors {{style drc(full)}} {
    drc style $style
    if {[drc list style] ne $style} {
        error "drc style $style is not available, Magic has [drc list style]"
    }
    set cell [cellname list self]
    select top cell
    drc check
    drc catchup
    set count 0
    foreach entry [drc listall count] {
        lassign $entry name errors
        if {$name eq $cell} {
            set count $errors
        }
    }
    if {![string is integer -strict $count]} {
        error "drc gave no error count for $cell: '$count'"
    }

    # drc listall why names only errors inside the box, and an error area
    # can reach past the cell's bounding box
    box grow c 2um
    set errors {}
    foreach {rule places} [drc listall why] {
        lappend errors "$rule ([llength $places])"
    }
    if {$count > 0 && [llength $errors] == 0} {
        lappend errors "$count errors that drc listall why does not name"
    }
    select clear
    return $errors
}
