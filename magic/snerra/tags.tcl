# Marks a device group that must sit inside a closed tap ring, p+ in the
# substrate or n+ in an n-well, for the guard ring check. The tag is a
# property of the edit cell, saved with the .mag but not with the GDS.
proc snerra::tag_ring {group kind box} {
    if {$kind ni {p n}} {
        fail kind "must be p or n, got '$kind'"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $group]} {
        fail group "must be a letter followed by letters, digits or _, got '$group'"
    }
    set name snerra_ring_$group
    set taken [lmap pair [property] {lindex $pair 0}]
    set n 1
    while {$name in $taken} {
        set name snerra_ring_${group}_[incr n]
    }
    property $name [list $kind {*}[lmap v $box {snap_um $v}]]
    return [string range $name 12 end]
}

# Every tagged group of the edit cell: group -> {kind x0 y0 x1 y1}.
proc snerra::ring_tags {} {
    set tags [dict create]
    foreach pair [property] {
        lassign $pair key value
        if {[string match snerra_ring_* $key]} {
            dict set tags [string range $key 12 end] $value
        }
    }
    return $tags
}
