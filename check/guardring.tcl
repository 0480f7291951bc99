# magic -dnull -noconsole -rcfile magic/magicrc check/guardring.tcl LAYOUT.mag
namespace eval guardring {
    # a ring counts when its inner edge lies at most this far outside the
    # tagged box, and up to the widest ring it is judged whole
    variable reach 6.0
    variable widest 12.0

    variable tap_types {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}}
    variable contact_types {p psubdiffcont n nsubdiffcont}
    variable tap_names {p p+ n n+}
    variable sections {checkpaint error_p error_s error_ps labels properties end}
    variable scratch guardring_scratch
    variable blocker metal1
}

proc guardring::um {value} {
    set text [format %.3f [expr {$value * [magic::i2u 1]}]]
    set text [regsub {\.?0+$} $text ""]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc guardring::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

proc guardring::internal {value} {
    return [expr {round($value / [magic::i2u 1])}]
}

proc guardring::place {rect} {
    lassign $rect x0 y0 x1 y1
    return "[um [expr {($x0 + $x1) / 2.0}]] [um [expr {($y0 + $y1) / 2.0}]]"
}

proc guardring::grow {rect amount} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $amount}] [expr {$y0 - $amount}] \
        [expr {$x1 + $amount}] [expr {$y1 + $amount}]]
}

# overlap of two rectangles, empty unless it has an area
proc guardring::clip {rect window} {
    lassign $rect x0 y0 x1 y1
    lassign $window a0 b0 a1 b1
    set x0 [expr {max($x0, $a0)}]
    set y0 [expr {max($y0, $b0)}]
    set x1 [expr {min($x1, $a1)}]
    set y1 [expr {min($y1, $b1)}]
    if {$x0 >= $x1 || $y0 >= $y1} {
        return {}
    }
    return [list $x0 $y0 $x1 $y1]
}

proc guardring::bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc guardring::contains {outer inner} {
    lassign $outer x0 y0 x1 y1
    lassign $inner a0 b0 a1 b1
    return [expr {$x0 <= $a0 && $y0 <= $b0 && $x1 >= $a1 && $y1 >= $b1}]
}

# parts of a rectangle outside another
proc guardring::subtract {rect cut} {
    if {[clip $rect $cut] eq ""} {
        return [list $rect]
    }
    lassign $rect x0 y0 x1 y1
    lassign [clip $rect $cut] c0 d0 c1 d1
    set pieces {}
    foreach piece [list [list $x0 $y0 $x1 $d0] [list $x0 $d1 $x1 $y1] \
            [list $x0 $d0 $c0 $d1] [list $c1 $d0 $x1 $d1]] {
        lassign $piece a0 b0 a1 b1
        if {$a0 < $a1 && $b0 < $b1} {
            lappend pieces $piece
        }
    }
    return $pieces
}

# layout file checks

proc guardring::known_section {name} {
    variable sections
    if {$name in $sections} {
        return 1
    }
    return [expr {[catch {tech layers $name} type] == 0 && $type ne ""}]
}

# Magic reads a garbled or cut .mag as an empty or partial cell without
# an error, so the text is checked record by record before it is loaded.
proc guardring::file_problem {path} {
    if {![file exists $path]} {
        return "no such layout"
    }
    if {![file isfile $path] || ![file readable $path]} {
        return "not a readable file"
    }
    set channel [open $path]
    fconfigure $channel -encoding iso8859-1
    set lines [split [read $channel] \n]
    close $channel
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    if {[lindex $lines 0] ne "magic"} {
        return "not a Magic layout (first line '[string range [lindex $lines 0] 0 39]')"
    }
    if {![regexp {^tech (\S+)$} [lindex $lines 1] -> tech]} {
        return "no tech line"
    }
    if {$tech ne "sky130A"} {
        return "tech '$tech', not sky130A"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        return "cut short, no '<< end >>' line"
    }

    set integer {-?[0-9]+}
    set records 0
    set section {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {![known_section $name]} {
                return "unknown section '$name' at line $number"
            }
            set section $name
            continue
        }
        set use "^(use \\S+( +\\S+){0,2}|timestamp $integer|transform( $integer){6}|array( $integer){6}|box( $integer){4})\$"
        if {$section eq ""} {
            set parsed [regexp "^(magscale $integer $integer|timestamp $integer)\$" $line]
        } elseif {$section eq "properties"} {
            set parsed [regexp {^string \S+ } $line]
        } elseif {[regexp $use $line]} {
            set parsed 1
            if {[string match "use *" $line]} {
                incr records
            }
        } elseif {$section eq "labels"} {
            set parsed [regexp {^(rlabel|flabel|port) } $line]
        } else {
            set parsed [regexp "^rect( $integer){4}\$" $line]
            incr records $parsed
        }
        if {!$parsed} {
            return "unparsed line $number '[string range $line 0 39]'"
        }
        if {$section eq "end"} {
            return "line $number after '<< end >>'"
        }
    }
    if {$records == 0} {
        return "no paint and no cells"
    }
    return ""
}

# every cell below the given one
proc guardring::descendants {cell} {
    set found {}
    foreach child [cellname list children $cell] {
        if {$child ni $found} {
            lappend found $child {*}[descendants $child]
        }
    }
    return [lsort -unique $found]
}

# loads the layout and its cells, checked as files first, and returns
# the cell name or a line that says why it cannot be judged
proc guardring::load_layout {path} {
    set problem [file_problem $path]
    if {$problem ne ""} {
        return [list {} $problem]
    }
    set cell [file rootname [file tail $path]]
    set folder [file dirname [file normalize $path]]
    if {[cellname list exists $cell] ne "0"} {
        set loaded [file normalize [file dirname [cellname list filepath $cell]]]
        if {$loaded ne $folder} {
            return [list {} "a cell $cell from $loaded is already loaded"]
        }
    }

    # Magic opens a file that another Magic holds locked read-only, as a
    # cell it cannot name, and the check never writes, so it takes no lock
    set locking [locking]
    locking disable
    load [file normalize $path]
    locking [expr {$locking eq "enabled" ? "enable" : "disable"}]
    if {[cellname list self] ne $cell} {
        return [list {} "Magic did not load it"]
    }

    foreach child [descendants $cell] {
        set flags [cellname list flags $child]
        if {"available" ni $flags} {
            return [list {} "its cell $child could not be read"]
        }
        set file [cellname list filepath $child]
        if {[file extension $file] ne ".mag"} {
            set file $file.mag
        }
        set problem [file_problem $file]
        if {$problem ne ""} {
            return [list {} "its cell $child: $problem"]
        }
    }

    select top cell
    expand
    select clear
    select area
    set layers [lindex [what -list] 0]
    select clear
    if {[llength $layers] == 0} {
        return [list {} "the loaded cell has no paint"]
    }
    return [list $cell {}]
}

# snerra_ring_GROUP = {kind x0 y0 x1 y1} in um, as a dictionary of
# group -> {kind box}, with the box in internal units
proc guardring::tags {} {
    set tags [dict create]
    foreach pair [property] {
        lassign $pair key value
        if {![string match snerra_ring_* $key]} continue
        set group [string range $key 12 end]
        if {[catch {llength $value} count] || $count != 5} {
            error "unparsed tag $key '$value'"
        }
        lassign $value kind x0 y0 x1 y1
        foreach number [list $x0 $y0 $x1 $y1] {
            if {![string is double -strict $number] || $number != $number || abs($number) > 1e6} {
                error "unparsed tag $key '$value'"
            }
        }
        if {$kind ni {p n} || $group eq "" || $x0 >= $x1 || $y0 >= $y1} {
            error "unparsed tag $key '$value'"
        }
        dict set tags $group [list $kind [lmap v [list $x0 $y0 $x1 $y1] {internal $v}]]
    }
    return $tags
}

# geometry

# the selection as one rectangle for each of Magic's tiles
proc guardring::selected {} {
    set found {}
    if {[llength [lindex [what -list] 0]] > 0} {
        feedback clear
        select feedback
        set count [feedback count]
        for {set i 1} {$i <= $count} {incr i} {
            feedback find $i
            lappend found [box values]
        }
        feedback clear
    }
    select clear
    return $found
}

proc guardring::set_box {rect} {
    box values {*}[lmap value $rect {format %di $value}]
}

# paint of the given types under the window, subcells included; the
# expansion is renewed because the scratch cell is loaded in between
proc guardring::rects {types window} {
    set_box $window
    expand
    select clear
    select area [join $types ,]
    return [selected]
}

# Space of the window that is connected to its outside, found with
# Magic's own region selection: a blocking layer is painted over the
# window and a frame one unit wide around it, and erased where the
# rectangles are.
proc guardring::flood {rects window} {
    variable scratch
    variable blocker
    set here [cellname list self]
    if {[cellname list exists $scratch] eq "0"} {
        cellname create $scratch
    }
    load $scratch
    select top cell
    erase *
    select clear

    set frame [grow $window 1]
    set_box $frame
    paint $blocker
    foreach rect $rects {
        set part [clip $rect $window]
        if {$part ne ""} {
            set_box $part
            erase $blocker
        }
    }
    lassign $frame x0 y0
    set_box [list $x0 $y0 $x0 $y0]
    select region $blocker
    set space [selected]
    load $here
    return $space
}

proc guardring::reaches {space box} {
    foreach rect $space {
        if {[clip $rect $box] ne ""} {
            return 1
        }
    }
    return 0
}

# Where outside space crosses the edge of a hull into it: one
# {x0 y0 x1 y1} segment for each opening, joined along each edge.
proc guardring::openings {space hull} {
    lassign $hull h0 k0 h1 k1
    set segments {}
    foreach rect $space {
        lassign $rect x0 y0 x1 y1
        set ya [expr {max($y0, $k0)}]
        set yb [expr {min($y1, $k1)}]
        set xa [expr {max($x0, $h0)}]
        set xb [expr {min($x1, $h1)}]
        if {$ya < $yb} {
            if {$x0 <= $h0 && $h0 < $x1} {
                lappend segments [list $h0 $ya $h0 $yb]
            }
            if {$x0 < $h1 && $h1 <= $x1} {
                lappend segments [list $h1 $ya $h1 $yb]
            }
        }
        if {$xa < $xb} {
            if {$y0 <= $k0 && $k0 < $y1} {
                lappend segments [list $xa $k0 $xb $k0]
            }
            if {$y0 < $k1 && $k1 <= $y1} {
                lappend segments [list $xa $k1 $xb $k1]
            }
        }
    }

    set joined {}
    foreach segment [lsort -integer -index 0 [lsort -integer -index 1 $segments]] {
        lassign $segment x0 y0 x1 y1
        set last [lindex $joined end]
        lassign $last a0 b0 a1 b1
        if {$last ne "" && $x0 == $x1 && $a0 == $a1 && $x0 == $a0 && $y0 <= $b1} {
            lset joined end [list $a0 $b0 $a1 [expr {max($b1, $y1)}]]
        } else {
            lappend joined $segment
        }
    }
    set segments [lsort -integer -index 1 [lsort -integer -index 0 $joined]]
    set joined {}
    foreach segment $segments {
        lassign $segment x0 y0 x1 y1
        set last [lindex $joined end]
        lassign $last a0 b0 a1 b1
        if {$last ne "" && $y0 == $y1 && $b0 == $b1 && $y0 == $b0 && $x0 <= $a1} {
            lset joined end [list $a0 $b0 [expr {max($a1, $x1)}] $b1]
        } else {
            lappend joined $segment
        }
    }
    return $joined
}

proc guardring::describe_openings {segments} {
    set places {}
    foreach segment [lrange $segments 0 3] {
        lassign $segment x0 y0 x1 y1
        set length [expr {max($x1 - $x0, $y1 - $y0)}]
        lappend places "[place $segment] over [um $length] um"
    }
    if {[llength $segments] > 4} {
        lappend places "and [expr {[llength $segments] - 4}] more"
    }
    return [join $places ", "]
}

proc guardring::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# connected groups of touching rectangles, corners included, as the
# space flood cannot pass between two rectangles that share a corner
proc guardring::components {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] x0 y0 x1 y1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] a0 b0 a1 b1
            if {$x0 <= $a1 && $a0 <= $x1 && $y0 <= $b1 && $b0 <= $y1} {
                lset parent [root $parent $j] [root $parent $i]
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root $parent $i] $i
    }
    return [dict values $groups]
}

# Taps of one kind around the box: the rectangles of each tap component
# whose own paint within the reach encloses the box, with the contact
# rectangles among them.
proc guardring::rings {kind box} {
    variable reach
    variable widest
    variable tap_types
    variable contact_types
    set window [grow $box [expr {[internal $reach] + 1}]]
    set area [grow $box [internal [expr {$reach + $widest}]]]

    set contacts [rects [dict get $contact_types $kind] $area]
    set taps [rects [dict get $tap_types $kind] $area]
    set found {}
    foreach members [components $taps] {
        set ring [lmap i $members {lindex $taps $i}]
        if {![contains [bbox $ring] $box]} continue
        if {![reaches [flood $ring $window] $box]} {
            set own {}
            foreach contact $contacts {
                foreach rect $ring {
                    if {[clip $contact $rect] ne ""} {
                        lappend own $contact
                        break
                    }
                }
            }
            lappend found [dict create taps $ring contacts $own]
        }
    }
    return [dict create rings $found taps $taps window $window area $area]
}

proc guardring::nearest {rects box} {
    lassign $box b0 c0 b1 c1
    set nearest {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set dx [expr {max(0, $x0 - $b1, $b0 - $x1)}]
        set dy [expr {max(0, $y0 - $c1, $c0 - $y1)}]
        set distance [expr {max($dx, $dy)}]
        if {$nearest eq "" || $distance < $nearest} {
            set nearest $distance
        }
    }
    return $nearest
}

# the verdict on one group: pass or fail, the reason and the place, and
# the closed rings found as their bounding boxes
proc guardring::judge {kind box} {
    variable reach
    variable tap_names
    set name [dict get $tap_names $kind]
    set other [expr {$kind eq "p" ? "n" : "p"}]
    set found [rings $kind $box]
    set window [dict get $found window]
    set area [dict get $found area]
    set closed [dict get $found rings]

    if {[llength $closed] == 0} {
        set wrong [dict get [rings $other $box] rings]
        if {[llength $wrong] > 0} {
            set extent [bbox [dict get [lindex $wrong 0] taps]]
            return [list fail "[dict get $tap_names $other] ring around a $kind group at [lmap v $extent {um $v}]" {}]
        }
        set near {}
        foreach rect [dict get $found taps] {
            set part [clip $rect $window]
            if {$part ne ""} {
                lappend near $part
            }
        }
        if {[llength $near] == 0} {
            set message "no $name ring within [um [internal $reach]] um of the box [lmap v $box {um $v}]"
            set distance [nearest [dict get $found taps] $box]
            if {$distance ne ""} {
                append message ", the nearest $name tap is [um $distance] um away"
            }
            return [list fail $message {}]
        }
        set segments [openings [flood $near $window] [bbox $near]]
        if {[llength $segments] == 0} {
            return [list fail "$name tap within [um [internal $reach]] um does not surround the box [lmap v $box {um $v}]" {}]
        }
        return [list fail "$name ring open at [describe_openings $segments]" {}]
    }

    set ring_taps {}
    set ring_contacts {}
    set extents {}
    foreach ring $closed {
        lappend ring_taps {*}[dict get $ring taps]
        lappend ring_contacts {*}[dict get $ring contacts]
        lappend extents [bbox [dict get $ring taps]]
    }

    # well under the ring
    set wells [rects nwell $area]
    foreach rect $ring_taps {
        if {$kind eq "p"} {
            foreach well $wells {
                set part [clip $rect $well]
                if {$part ne ""} {
                    return [list fail "p+ ring in an n-well at [place $part]" $extents]
                }
            }
        } else {
            set outside [list $rect]
            foreach well $wells {
                set outside [concat {*}[lmap piece $outside {subtract $piece $well}]]
            }
            if {[llength $outside] > 0} {
                return [list fail "n+ ring outside the n-well at [place [lindex $outside 0]]" $extents]
            }
        }
    }

    # contacts all round
    if {[llength $ring_contacts] == 0} {
        return [list fail "$name ring has no contact at [lmap v [bbox $ring_taps] {um $v}]" $extents]
    }
    set space [flood $ring_contacts $area]
    if {[reaches $space $box]} {
        set segments [openings $space [bbox $ring_contacts]]
        if {[llength $segments] == 0} {
            return [list fail "$name ring contacts do not surround the box [lmap v $box {um $v}]" $extents]
        }
        return [list fail "$name ring not contacted at [describe_openings $segments]" $extents]
    }
    return [list pass "closed $name ring, contacted, at [lmap v [bbox $ring_taps] {um $v}]" $extents]
}

proc guardring::not_checked {name reason} {
    return [dict create lines [list "fail $name: $reason" "guardring $name: not checked, fail"] \
        groups 0 rings 0 failures 1]
}

proc guardring::report {path} {
    lassign [load_layout $path] cell problem
    if {$problem ne ""} {
        return [not_checked $path $problem]
    }
    if {[catch {tags} tags]} {
        return [not_checked $cell $tags]
    }

    set lines {}
    set failures 0
    set rings {}
    if {[dict size $tags] == 0} {
        lappend lines "pass $cell: no tagged device group"
    }
    foreach group [lsort [dict keys $tags]] {
        lassign [dict get $tags $group] kind box
        load $cell
        lassign [judge $kind $box] verdict message extents
        lappend lines "$verdict $group: $message"
        if {$verdict ne "pass"} {
            incr failures
        }
        foreach extent $extents {
            if {$extent ni $rings} {
                lappend rings $extent
            }
        }
    }
    load $cell

    set groups [dict size $tags]
    set outcome [expr {$failures > 0 ? "$failures failed" : "pass"}]
    lappend lines "guardring $cell: [count $groups group], [count [llength $rings] {closed ring}], $outcome"
    return [dict create lines $lines groups $groups rings [llength $rings] failures $failures]
}

# The check of one layout: a dictionary of its report lines and the
# counts of groups, closed rings and failures. An error inside the check
# is a failure too.
proc guardring::check {path} {
    if {[catch {report $path} result]} {
        return [not_checked $path "the check stopped: $result"]
    }
    return $result
}

if {[lsearch -exact [lmap argument $argv {file normalize $argument}] [file normalize [info script]]] >= 0} {
    set layout [lindex $argv end]
    if {[file normalize $layout] eq [file normalize [info script]]} {
        puts "usage: magic -dnull -noconsole -rcfile magic/magicrc check/guardring.tcl LAYOUT.mag"
        exit 2
    }
    set result [guardring::check $layout]
    foreach line [dict get $result lines] {
        puts $line
    }
    exit [expr {[dict get $result failures] > 0 ? 1 : 0}]
}
