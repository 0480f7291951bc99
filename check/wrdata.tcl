# input helpers and the input error shared by the checks that read
# ngspice wrdata files
namespace eval wrdata {}

proc wrdata::fail {message} {
    return -code error -errorcode {WRDATA INPUT} $message
}

proc wrdata::number {field} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]
}

proc wrdata::not_finite {field} {
    return [regexp -nocase {^[-+]?(nan|inf|infinity)$} $field]
}

proc wrdata::excerpt {line {width 60}} {
    set line [string trim $line]
    if {[string length $line] > $width} {
        set line "[string range $line 0 [expr {$width - 4}]]..."
    }
    return $line
}

proc wrdata::show {value} {
    return [format %.9g $value]
}

proc wrdata::read_text {path} {
    if {![file exists $path]} {
        fail "no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "no data, the file is empty"
    }

    # ngspice ends every line it writes, so a last line without an end
    # was cut short even when it still reads as numbers
    if {[string index $text end] ne "\n"} {
        fail "the last line has no line end, the file was cut short"
    }
    return $text
}

proc wrdata::input_error {options} {
    return [expr {[dict get $options -errorcode] eq {WRDATA INPUT}}]
}
