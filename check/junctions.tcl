# tclsh check/junctions.tcl EXTRACTED SCHEMATIC
namespace eval junctions {
    variable relative 0.01
    variable absolute 0.001

    # magic writes six significant digits, so w and l of a finger agree
    # with the schematic to better than this
    variable matching 1e-5

    variable models {^sky130_fd_pr__[np]fet_}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable quantities {as ps ad pd}
}

proc junctions::fail {message} {
    return -code error -errorcode {JUNCTIONS INPUT} $message
}

proc junctions::excerpt {text {width 70}} {
    set text [string trim $text]
    if {[string length $text] > $width} {
        set text "[string range $text 0 [expr {$width - 4}]]..."
    }
    return $text
}

proc junctions::show {value} {
    return [format %.6g $value]
}

# a plain number with an optional spice suffix, else empty
proc junctions::number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        return {}
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
    }
    if {!($value > -Inf && $value < Inf)} {
        return {}
    }
    return $value
}

proc junctions::near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance * max(abs($value), abs($wanted))}]
}

# lines without comments, continuations joined, each with the number of
# its first line
proc junctions::read_lines {path} {
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } message]} {
        fail "$path: could not be read, $message"
    }
    if {[string trim $text] eq ""} {
        fail "$path: no data, the file is empty"
    }

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                fail "$path: line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# words of a line, a quoted or braced expression kept in one word
proc junctions::words {path number line} {
    set words [regexp -all -inline {(?:[^\s'{}]|'[^']*'|\{[^{}]*\})+} $line]
    if {[regsub -all {\s} [join $words ""] ""] ne [regsub -all {\s} $line ""]} {
        fail "$path: line $number has an unbalanced quote or brace: '[excerpt $line]'"
    }
    return $words
}

# name of the one subcircuit, and the number and words of its X lines
proc junctions::read_cell {path} {
    set cell {}
    set ended 0
    set entries {}
    foreach entry [read_lines $path] {
        lassign $entry number line
        set words [words $path $number $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$cell ne {}} {
                fail "$path: line $number opens a second subcircuit, the check reads one"
            }
            if {[llength $words] < 2} {
                fail "$path: line $number is a .subckt line without a name"
            }
            set cell [lindex $words 1]
        } elseif {$first eq ".ends"} {
            if {$cell eq {} || $ended} {
                fail "$path: line $number ends no subcircuit"
            }
            if {[llength $words] > 1 && [lindex $words 1] ne $cell} {
                fail "$path: line $number ends [lindex $words 1], the subcircuit is $cell"
            }
            set ended 1
        } elseif {[string index $first 0] eq "x"} {
            if {$cell eq {} || $ended} {
                fail "$path: line $number is outside the subcircuit: '[excerpt $line]'"
            }
            lappend entries $number $words
        }
    }
    if {$cell eq {}} {
        fail "$path: no .subckt line, not a netlist of one cell"
    }

    # the whole file is read before any device, so a cut shows as such
    # and not as a broken last line
    if {!$ended} {
        fail "$path: no .ends, the file was cut short"
    }
    return [list $cell $entries]
}

# name, model, the four nets and the parameters of a MOSFET line, or
# empty for another X line
proc junctions::read_device {path number words} {
    variable models
    set name [lindex $words 0]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set model [lindex $words $first-1]
    if {![regexp -nocase $models $model]} {
        if {[lsearch -regexp -nocase $words $models] >= 0} {
            fail "$path: line $number is a MOSFET line that could not be read: '[excerpt [join $words]]'"
        }
        return {}
    }

    set nets [lrange $words 1 $first-2]
    if {[llength $nets] != 4} {
        fail "$path: line $number: $name has [llength $nets] terminals, a MOSFET has 4"
    }
    set parameters [dict create]
    foreach word [lrange $words $first end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            fail "$path: line $number: $name has '[excerpt $word 30]' where a parameter is expected"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            fail "$path: line $number: $name gives $key twice"
        }
        dict set parameters $key $value
    }
    return [list $name [string tolower $model] $nets $parameters]
}

proc junctions::value {path number name parameters key {default {}}} {
    if {![dict exists $parameters $key]} {
        if {$default ne {}} {
            return $default
        }
        fail "$path: line $number: $name has no $key"
    }
    set text [dict get $parameters $key]
    set value [number $text]
    if {$value eq {}} {
        fail "$path: line $number: $name has $key=[excerpt $text 40], not a number"
    }
    if {$value < 0} {
        fail "$path: line $number: $name has $key=$text, below 0"
    }
    return $value
}

proc junctions::count {path number name parameters key} {
    set value [value $path $number $name $parameters $key 1]
    if {$value < 1 || $value != round($value)} {
        fail "$path: line $number: $name has $key=[dict get $parameters $key], not a whole count"
    }
    return [expr {int(round($value))}]
}

proc junctions::size {path number name parameters key} {
    set value [value $path $number $name $parameters $key]
    if {$value == 0} {
        fail "$path: line $number: $name has $key=0"
    }
    return $value
}

# drain and source in either order
proc junctions::fits {group model nets w l} {
    variable matching
    lassign $nets drain gate source body
    return [expr {[dict get $group model] eq $model && [dict get $group gate] eq $gate
        && [dict get $group body] eq $body
        && [lsort [list [dict get $group drain] [dict get $group source]]] eq [lsort [list $drain $source]]
        && [near [dict get $group w] $w $matching] && [near [dict get $group l] $l $matching]}]
}

# schematic devices as groups: names, model, drain, gate, source, body,
# finger w and l, fingers, and the drawn values of one finger
proc junctions::read_schematic {path} {
    variable matching
    variable quantities

    lassign [read_cell $path] cell entries
    set groups {}
    set seen {}
    foreach {number words} $entries {
        set device [read_device $path $number $words]
        if {$device eq {}} {
            continue
        }
        lassign $device name model nets parameters
        if {$name in $seen} {
            fail "$path: line $number: a second device named $name"
        }
        lappend seen $name

        set fingers [count $path $number $name $parameters nf]
        set copies [count $path $number $name $parameters mult]
        if {[dict exists $parameters m]} {
            set m [count $path $number $name $parameters m]
            if {[dict exists $parameters mult] && $m != $copies} {
                fail "$path: line $number: $name has mult=$copies and m=$m"
            }
            set copies $m
        }
        set w [expr {[size $path $number $name $parameters w] / $fingers}]
        set l [size $path $number $name $parameters l]
        set drawn [dict create]
        foreach key $quantities {
            dict set drawn $key [expr {[value $path $number $name $parameters $key] / $fingers}]
        }
        lassign $nets drain gate source body

        # devices with the same nets, model and size are one group, as
        # their fingers cannot be told apart
        set index 0
        set merged 0
        foreach group $groups {
            if {[fits $group $model $nets $w $l]} {
                set other [lindex [dict get $group names] 0]
                foreach key $quantities {
                    if {![near [dict get $group drawn $key] [dict get $drawn $key] $matching]} {
                        fail "$path: line $number: $name and $other have the same nets, model,\
                            w and l but not the same $key, their fingers cannot be told apart"
                    }
                }
                if {[dict get $group source] ne $source} {
                    fail "$path: line $number: $name and $other have the same nets, model,\
                        w and l with drain and source swapped, their fingers cannot be told apart"
                }
                dict lappend group names $name
                dict incr group expected [expr {$fingers * $copies}]
                lset groups $index $group
                set merged 1
                break
            }
            incr index
        }
        if {!$merged} {
            lappend groups [dict create names [list $name] model $model drain $drain gate $gate \
                source $source body $body w $w l $l expected [expr {$fingers * $copies}] \
                drawn $drawn fingers {}]
        }
    }
    if {$groups eq {}} {
        fail "$path: no MOSFET in $cell"
    }
    return [list $cell $groups]
}

# extracted fingers: name, model, the four nets and the junction values
proc junctions::read_extracted {path} {
    variable quantities

    lassign [read_cell $path] cell entries
    set fingers {}
    foreach {number words} $entries {
        set device [read_device $path $number $words]
        if {$device eq {}} {
            continue
        }
        lassign $device name model nets parameters
        foreach key {nf m mult} {
            if {[dict exists $parameters $key] && [value $path $number $name $parameters $key] != 1} {
                fail "$path: line $number: $name has $key=[dict get $parameters $key], the check reads one finger a line"
            }
        }
        set values [dict create w [size $path $number $name $parameters w] \
            l [size $path $number $name $parameters l]]
        foreach key $quantities {
            dict set values $key [value $path $number $name $parameters $key]
        }
        lappend fingers [list $name $model $nets $values $number]
    }
    if {$fingers eq {}} {
        fail "$path: no MOSFET in $cell"
    }
    return [list $cell $fingers]
}

proc junctions::group_name {group} {
    return [join [lmap name [dict get $group names] {string range $name 1 end}] +]
}

proc junctions::spread {values} {
    set least [show [tcl::mathfunc::min {*}$values]]
    set greatest [show [tcl::mathfunc::max {*}$values]]
    if {$least eq $greatest} {
        return $least
    }
    return "$least to $greatest"
}

proc junctions::within {value drawn} {
    variable relative
    variable absolute
    set difference [expr {abs($value - $drawn)}]
    return [expr {$difference <= $relative * abs($drawn) || $difference <= $absolute}]
}

proc junctions::compare {extracted schematic} {
    variable quantities

    lassign [read_schematic $schematic] cell groups
    lassign [read_extracted $extracted] layout fingers
    if {$layout ne $cell} {
        fail "$extracted: the extraction is of $layout, the schematic $schematic of $cell"
    }

    # fingers to groups
    foreach finger $fingers {
        lassign $finger name model nets values number
        set index 0
        set found -1
        foreach group $groups {
            if {[fits $group $model $nets [dict get $values w] [dict get $values l]]} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            fail "$extracted: line $number: $name ($model on $nets, w [show [dict get $values w]]\
                l [show [dict get $values l]]) matches no device of $schematic"
        }
        set group [lindex $groups $found]
        dict lappend group fingers $finger
        lset groups $found $group
    }
    foreach group $groups {
        if {[dict get $group fingers] eq {}} {
            fail "$schematic: [group_name $group] has no finger in $extracted"
        }
    }

    set lines {}
    set compared 0
    set verdict pass
    foreach group $groups {
        set expected [dict get $group expected]
        set present [llength [dict get $group fingers]]
        set head "[group_name $group] fingers $present of $expected:"
        set problems {}
        if {$present < $expected} {
            lappend problems "[expr {$expected - $present}] missing"
        } elseif {$present > $expected} {
            lappend problems "[expr {$present - $expected}] too many"
        }

        # junctions with both ends on one net carry no current, whatever
        # their split
        set drain [dict get $group drain]
        set source [dict get $group source]
        if {$drain eq $source} {
            set nets [lsort -unique [list $drain $source [dict get $group gate] [dict get $group body]]]
            if {[llength $nets] == 1} {
                set why "all four terminals on $drain"
            } else {
                set why "drain and source both on $drain"
            }
            set text "$head not compared, $why"
        } else {
            set seen [dict create]
            set off [dict create]
            foreach finger [dict get $group fingers] {
                lassign $finger name - nets values
                if {[lindex $nets 2] eq $source} {
                    set sides {as as ps ps ad ad pd pd}
                } else {
                    set sides {as ad ps pd ad as pd ps}
                }
                foreach {key side} $sides {
                    set value [dict get $values $side]
                    dict lappend seen $key $value
                    if {![within $value [dict get $group drawn $key]]} {
                        dict lappend off $key $name
                    }
                }
                incr compared
            }
            set parts {}
            foreach key $quantities {
                lappend parts "$key [spread [dict get $seen $key]] (drawn [show [dict get $group drawn $key]])"
                if {[dict exists $off $key]} {
                    set names [dict get $off $key]
                    set shown [join [lrange $names 0 2] {, }]
                    if {[llength $names] > 3} {
                        append shown " and [expr {[llength $names] - 3}] more"
                    }
                    lappend problems "$key off at $shown"
                }
            }
            set text "$head [join $parts]"
        }

        if {$problems eq {}} {
            lappend lines "$text, pass"
        } else {
            lappend lines "$text, fail: [join $problems {; }]"
            set verdict fail
        }
    }

    if {$compared == 0} {
        fail "$extracted: no finger of $cell has drain and source on different nets, nothing was compared"
    }
    lappend lines "junctions $cell: $compared fingers compared, $verdict"
    return [list $lines $verdict]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh check/junctions.tcl EXTRACTED SCHEMATIC"
    exit 2
}
lassign $argv extracted schematic
if {[catch {junctions::compare $extracted $schematic} result options]} {
    if {[dict get $options -errorcode] ne {JUNCTIONS INPUT}} {
        set result "check stopped, $result"
    }
    puts stderr "junctions: $result"
    exit 2
}
lassign $result lines verdict
foreach line $lines {
    puts $line
}
exit [expr {$verdict eq "pass" ? 0 : 1}]
