# tclsh study/dtmos_element/extracted.tcl, from the project's root
namespace eval extracted {
    variable corners {tt ss_cold ff_hot}
    variable figures {dv_m40_mv dv_27_mv dv_125_mv vx_m40_mv vx_27_mv vx_125_mv}
}

proc extracted::fail {message} {
    return -code error -errorcode {EXTRACTED INPUT} $message
}

# the figures that signoff sim printed for one bench and corner
proc extracted::parse {text bench corner} {
    variable figures
    if {![regexp -line "^$bench $corner: (.*)\$" $text -> list]} {
        fail "no figures of $bench at $corner"
    }
    set values [dict create]
    foreach item [split $list ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]
                || ![string is double -strict $value] || $value != $value} {
            fail "garbled figure '[string trim $item]' of $bench at $corner"
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            fail "no $name of $bench at $corner"
        }
    }
    return $values
}

proc extracted::simulate {corner view} {
    set command [list signoff sim signoff/primitives.toml dtmos --corner $corner]
    if {$view eq "schematic"} {
        lappend command --schematic
    }
    if {[catch {exec {*}$command 2>@1} text]} {
        fail "[join $command] failed: $text"
    }
    return [parse $text dtmos $corner]
}

# rows of corner, figure, extracted, schematic and their difference
proc extracted::table {results} {
    variable figures
    set rows {}
    dict for {corner views} $results {
        foreach name $figures {
            set a [dict get $views extracted $name]
            set b [dict get $views schematic $name]
            lappend rows [format "%-8s %-11s %10.3f %10.3f %+9.3f" $corner $name $a $b [expr {$a - $b}]]
        }
    }
    return $rows
}

proc extracted::main {} {
    variable corners
    set results [dict create]
    foreach corner $corners {
        foreach view {extracted schematic} {
            dict set results $corner $view [simulate $corner $view]
        }
    }
    puts [format "%-8s %-11s %10s %10s %9s" corner figure extracted schematic difference]
    puts [join [table $results] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {extracted::main} message]} {
        puts stderr $message
        exit 1
    }
}
