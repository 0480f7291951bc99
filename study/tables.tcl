# right-aligned text table, shared by the study drivers
proc table {title header rows} {
    set cells [linsert $rows 0 $header]
    set widths {}
    for {set k 0} {$k < [llength $header]} {incr k} {
        set width 0
        foreach row $cells {
            set width [expr {max($width, [string length [lindex $row $k]])}]
        }
        lappend widths $width
    }
    puts $title
    foreach row $cells {
        set line {}
        foreach cell $row width $widths {
            lappend line [format "%*s" $width $cell]
        }
        puts [join $line "  "]
    }
    puts ""
}
