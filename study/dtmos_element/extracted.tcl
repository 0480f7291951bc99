# tclsh study/dtmos_element/extracted.tcl ?currents?, from the project's root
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

# The bandgap netlist with a 0 V source between each element and its node,
# so that the element currents can be read at the bandgap's own operating
# point. The M3 share and the dummies on X make them differ from the branch
# current.
proc extracted::sensed {text} {
    set out {}
    set pending {}
    set found {}
    foreach line [split $text \n] {
        if {$pending ne "" && ![string match +* $line]} {
            lappend out $pending
            set pending {}
        }
        foreach {element node sense} {MD1 x 1 MD2 d2 2} {
            set head "X$element $node $node VSS $node "
            if {[string first $head $line] == 0} {
                set line "X$element e$sense e$sense VSS e$sense [string range $line [string length $head] end]"
                set pending "Vsense$sense $node e$sense 0"
                lappend found $element
            }
        }
        lappend out $line
    }
    if {$pending ne ""} {
        lappend out $pending
    }
    foreach element {MD1 MD2} {
        set count [llength [lsearch -all -exact $found $element]]
        if {$count != 1} {
            fail "the bandgap netlist has $count instances X$element on their own node, not 1"
        }
    }
    return [join $out \n]
}

# element currents and difference voltage of the bandgap schematic at tt
proc extracted::currents {netlist folder} {
    global env
    if {![file readable $netlist]} {
        fail "no bandgap netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    file mkdir $folder
    set channel [open [file join $folder bandgap.spice] w]
    puts $channel [sensed $text]
    close $channel
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open [file join $folder currents.spice] w]
    puts $channel [join [list "* element currents of the bandgap schematic, tt, 1.8 V" \
        ".lib $library tt" ".include bandgap.spice" \
        "xbg vdd 0 vref iref bandgap" "vdd vdd 0 1.8" "viref iref 0 0.6" "cload vref 0 1p" \
        ".control" "set num_threads=1" "foreach t -40 27 125" "option temp=\$t" "op" \
        "let id1 = i(v.xbg.vsense1) * 1e9" "let id2 = i(v.xbg.vsense2) * 1e9" \
        "let dv = (v(xbg.x) - v(xbg.d2)) * 1000" \
        "echo currents \$t \$&id1 \$&id2 \$&dv" "end" ".endc" ".end"] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b currents.spice 2>@1} text]
    cd $here
    if {$code} {
        fail "ngspice failed on the element currents: $text"
    }
    set rows [regexp -all -inline -line {^currents (\S+) (\S+) (\S+) (\S+)$} $text]
    if {[llength $rows] != 15} {
        fail "ngspice printed [expr {[llength $rows] / 5}] of 3 rows of element currents"
    }
    set table {}
    foreach {- temp id1 id2 dv} $rows {
        foreach value [list $temp $id1 $id2 $dv] {
            if {![string is double -strict $value] || $value != $value} {
                fail "garbled element current row: $temp $id1 $id2 $dv"
            }
        }
        lappend table [format "%6.0f %10.2f %10.2f %10.4f" $temp $id1 $id2 $dv]
    }
    return $table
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
    if {$argv eq "currents"} {
        set command {
            puts [format "%6s %10s %10s %10s" temp "D1 (nA)" "D2 (nA)" "dV (mV)"]
            puts [join [extracted::currents build/netlist/bandgap.spice build/study/dtmos_element/currents] \n]
        }
    } elseif {$argv eq ""} {
        set command extracted::main
    } else {
        puts stderr "usage: tclsh study/dtmos_element/extracted.tcl ?currents?"
        exit 2
    }
    if {[catch $command message]} {
        puts stderr $message
        exit 1
    }
}
