proc snerra::fail {argument message} {
    error "snerra: $argument $message" {} [list SNERRA $argument]
}

proc snerra::check_kit {kit} {
    set loaded [tech name]
    if {$kit ne $loaded} {
        fail kit "'$kit' is not the loaded technology (Magic has '$loaded')"
    }
    if {[llength [info commands ::sky130::sky130_fd_pr__nfet_01v8_draw]] == 0} {
        fail kit "'$kit' has no device generators loaded"
    }
}

# Tcl also reads hexadecimal, binary and octal forms such as 0x10 or 010
# as numbers, which a size must not be
proc snerra::decimal {value} {
    return [regexp {^\s*[-+]?((0|[1-9]\d*)(\.\d*)?|\.\d+)([eE][-+]?\d+)?\s*$} $value]
}

proc snerra::check_number {argument value low high {unit um}} {
    # nan and inf pass string is double, so compare as well
    if {![string is double -strict $value] || ![decimal $value] || $value != $value
            || abs($value) > 1e12} {
        fail $argument "must be a number, got '$value'"
    }
    if {$value < $low} {
        fail $argument "is $value $unit, below the limit of $low $unit"
    }
    if {$value > $high} {
        fail $argument "is $value $unit, above the limit of $high $unit"
    }
}

proc snerra::check_count {argument value low high} {
    if {![string is integer -strict $value] || ![regexp {^\s*[-+]?(0|[1-9]\d*)\s*$} $value]} {
        fail $argument "must be an integer, got '$value'"
    }
    if {$value < $low || $value > $high} {
        fail $argument "is $value, outside the limits $low to $high"
    }
}

proc snerra::check_net {argument name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail $argument "'$name' is not a net name (a letter, then letters, digits or _)"
    }
}

# nets that must differ, given as pairs of a role and a name
proc snerra::check_distinct {argument roles} {
    foreach {role name} $roles {
        foreach {other other_name} $roles {
            if {$role ne $other && $name eq $other_name} {
                fail $argument "names $name as both $role and $other, which would join two terminals"
            }
        }
    }
}

# kit limits of a device: wmin and lmin from its generator defaults
proc snerra::device_limits {device} {
    variable devices
    variable wmax
    variable lmax
    if {[lsearch -exact $devices $device] < 0} {
        fail device "'$device' is not one of the 1.8 V devices ([join $devices {, }])"
    }
    set defaults [::sky130::sky130_fd_pr__${device}_defaults]
    return [list [dict get $defaults wmin] $wmax [dict get $defaults lmin] $lmax]
}

proc snerra::check_device {device w l} {
    lassign [device_limits $device] wmin wmax lmin lmax
    check_number w $w $wmin $wmax
    check_number l $l $lmin $lmax
}

proc snerra::options {argv defaults} {
    if {[llength $argv] % 2} {
        fail options "must be pairs of -name value, got '$argv'"
    }
    set options $defaults
    foreach {key value} $argv {
        if {![dict exists $defaults $key]} {
            fail $key "is not an option (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    check_kit [dict get $options -kit]
    set origin [dict get $options -origin]
    if {[llength $origin] != 2} {
        fail -origin "must be a list of x and y in um, got '$origin'"
    }
    foreach value $origin {
        check_number -origin $value -10000 10000
    }
    set ring [if {[dict exists $options -ring]} {dict get $options -ring} else {list 0}]
    if {$ring ne "0"} {
        check_number -ring $ring $snerra::ring_min $snerra::ring_max
    }
    if {[dict exists $options -group]
            && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $options -group]]} {
        fail -group "must be a letter followed by letters, digits or _, got '[dict get $options -group]'"
    }
    return $options
}
