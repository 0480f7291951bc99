set junctions_cases [file join $root tests cases junctions]

proc junctions_run {args} {
    check_run junctions {*}$args
}

proc junctions_case {extracted {schematic small}} {
    global junctions_cases
    return [junctions_run [file join $junctions_cases extracted $extracted.spice] \
        [file join $junctions_cases schematic $schematic.spice]]
}

# lvs view and extraction of prim_dtmos, made once a run in the scratch
# folder from the layout of make all
proc junctions_real {} {
    global root
    set here [pwd]
    set schematic [file join $here lvs prim_dtmos.spice]
    set extracted [file join $here extracted prim_dtmos.spice]
    if {[file exists $schematic] && [file exists $extracted]} {
        return [list $extracted $schematic]
    }
    foreach tool {xschem signoff} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH, the extraction cannot be made"
        }
    }

    file mkdir [file join $here lvs]
    exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
        --tcl {set undo_type memory; set lvs_ignore 1} -o [file join $here lvs] \
        [file join $root xschem prim_dtmos.sch] > [file join $here lvs xschem.log] 2>@1
    if {![file exists $schematic]} {
        error "xschem wrote no lvs view of prim_dtmos"
    }

    set channel [open [file join $here scratch.toml] w]
    puts $channel "include = \"[file join $root signoff primitives.limits.toml]\""
    puts $channel {[library]}
    puts $channel {cells = ["prim_dtmos"]}
    puts $channel "layout = \"[file join $root build gds]/{cell}.gds\""
    puts $channel "schematic = \"[file join $here lvs]/{cell}.spice\""
    close $channel
    set log [file join $here extract.log]
    set code [catch {exec signoff extract [file join $here scratch.toml] prim_dtmos \
        --to [file join $here extracted] --out [file join $here signoff] > $log 2>@1}]
    if {$code || ![file exists $extracted]} {
        error "signoff extract made no extraction of prim_dtmos: [exec tail -n 5 $log]"
    }
    return [list $extracted $schematic]
}

set junctions_m1 {M1 fingers 2 of 2: as 1.45 (drawn 1.45) ps 10.29 (drawn 10.29) ad 2.9 (drawn 2.9) pd 20.58 (drawn 20.58), pass}
set junctions_m2 {M2 fingers 4 of 4: as 0.58 (drawn 0.58) ps 4.29 (drawn 4.29) ad 1.16 (drawn 1.16) pd 8.58 (drawn 8.58), pass}
set junctions_m3 {M3 fingers 1 of 1: as 0.58 (drawn 0.58) ps 4.58 (drawn 4.58) ad 0.58 (drawn 0.58) pd 4.58 (drawn 4.58), pass}
set junctions_mx {MX fingers 2 of 2: not compared, all four terminals on VSS, pass}
set junctions_small [list $junctions_m1 $junctions_m2 $junctions_m3 $junctions_mx]

# prim_dtmos from make all
test junctions-real {every prim_dtmos finger split as drawn} -body {
    junctions_run {*}[junctions_real]
} -result {0 {{MD1 fingers 6 of 6: as 1.45 (drawn 1.45) ps 10.29 (drawn 10.29) ad 2.9 (drawn 2.9) pd 20.58 (drawn 20.58), pass} {MD2 fingers 48 of 48: as 1.45 (drawn 1.45) ps 10.29 (drawn 10.29) ad 2.9 (drawn 2.9) pd 20.58 (drawn 20.58), pass} {MDX fingers 42 of 42: not compared, all four terminals on X, pass} {junctions prim_dtmos: 54 fingers compared, pass}} {}}

test junctions-real-hand {prim_dtmos finger junctions from the diffusion widths} -body {
    lassign [junctions_run {*}[junctions_real]] status lines
    set gap 0.29
    set half [expr {$gap / 2}]
    set w 10
    set wanted [list [expr {$half * $w}] [expr {2 * $half + $w}] [expr {$gap * $w}] [expr {2 * ($gap + $w)}]]
    set pattern {^(\S+) .*: as (\S+) \(drawn (\S+)\) ps (\S+) \(drawn (\S+)\) ad (\S+) \(drawn (\S+)\) pd (\S+) \(drawn (\S+)\)}
    set found {}
    foreach line [lrange $lines 0 1] {
        regexp $pattern $line -> name as as_drawn ps ps_drawn ad ad_drawn pd pd_drawn
        lappend found $name [near [list $as_drawn $ps_drawn $ad_drawn $pd_drawn] $wanted] \
            [near [list $as $ps $ad $pd] $wanted]
    }
    list $status [lmap value $wanted {format %.6g $value}] $found
} -result {0 {1.45 10.29 2.9 20.58} {MD1 1 1 MD2 1 1}}

# small netlists that pass, figures in tests/cases/junctions/README.md
test junctions-clean {every finger as drawn} -body {
    junctions_case clean
} -result [list 0 [concat $junctions_small {{junctions small: 7 fingers compared, pass}}] {}]

test junctions-swapped {three fingers written source first} -body {
    junctions_case swapped
} -result [list 0 [concat $junctions_small {{junctions small: 7 fingers compared, pass}}] {}]

test junctions-suffixes {values with spice suffixes} -body {
    junctions_case suffixes
} -result [list 0 [concat $junctions_small {{junctions small: 7 fingers compared, pass}}] {}]

test junctions-as-inside {as 0.99 % high on one finger and low on the other} -body {
    junctions_case as_inside
} -result [list 0 [list {M1 fingers 2 of 2: as 1.4356 to 1.4644 (drawn 1.45) ps 10.29 (drawn 10.29) ad 2.9 (drawn 2.9) pd 20.58 (drawn 20.58), pass} $junctions_m2 $junctions_m3 $junctions_mx {junctions small: 7 fingers compared, pass}] {}]

test junctions-as-inside-reversed {the same two fingers in the other order} -body {
    junctions_case as_inside_reversed
} -result [list 0 [list {M1 fingers 2 of 2: as 1.4356 to 1.4644 (drawn 1.45) ps 10.29 (drawn 10.29) ad 2.9 (drawn 2.9) pd 20.58 (drawn 20.58), pass} $junctions_m2 $junctions_m3 $junctions_mx {junctions small: 7 fingers compared, pass}] {}]

test junctions-abs-inside {as 0.0009 above a drawn 0.0609} -body {
    junctions_case abs_inside tiny
} -result {0 {{M1 fingers 2 of 2: as 0.0609 to 0.0618 (drawn 0.0609) ps 0.71 (drawn 0.71) ad 0.1218 (drawn 0.1218) pd 1.42 (drawn 1.42), pass} {junctions tiny: 2 fingers compared, pass}} {}}

test junctions-parallel {two schematic devices on the same nets as one group} -body {
    junctions_case clean parallel
} -result [list 0 [list $junctions_m1 {M2A+M2B fingers 4 of 4: as 0.58 (drawn 0.58) ps 4.29 (drawn 4.29) ad 1.16 (drawn 1.16) pd 8.58 (drawn 8.58), pass} $junctions_m3 $junctions_mx {junctions small: 7 fingers compared, pass}] {}]

# mismatches
test junctions-zero-source {the shared source all on one finger, as 0 on the other} -body {
    junctions_case zero_source
} -result [list 1 [list {M1 fingers 2 of 2: as 0 to 2.9 (drawn 1.45) ps 0 to 20.58 (drawn 10.29) ad 2.9 (drawn 2.9) pd 20.58 (drawn 20.58), fail: as off at X0, X1; ps off at X0, X1} $junctions_m2 $junctions_m3 $junctions_mx {junctions small: 7 fingers compared, fail}] {}]

test junctions-as-high {as 1.01 % high on the first finger} -body {
    junctions_case as_high
} -result [list 1 [list {M1 fingers 2 of 2: as 1.45 to 1.4646 (drawn 1.45) ps 10.29 (drawn 10.29) ad 2.9 (drawn 2.9) pd 20.58 (drawn 20.58), fail: as off at X0} $junctions_m2 $junctions_m3 $junctions_mx {junctions small: 7 fingers compared, fail}] {}]

test junctions-as-low {as 1.01 % low on the second finger} -body {
    junctions_case as_low
} -result [list 1 [list {M1 fingers 2 of 2: as 1.4354 to 1.45 (drawn 1.45) ps 10.29 (drawn 10.29) ad 2.9 (drawn 2.9) pd 20.58 (drawn 20.58), fail: as off at X1} $junctions_m2 $junctions_m3 $junctions_mx {junctions small: 7 fingers compared, fail}] {}]

test junctions-ad-high-swapped {ad 1.03 % high on a finger written source first} -body {
    junctions_case ad_high_swapped
} -result [list 1 [list {M1 fingers 2 of 2: as 1.45 (drawn 1.45) ps 10.29 (drawn 10.29) ad 2.9 to 2.93 (drawn 2.9) pd 20.58 (drawn 20.58), fail: ad off at X1} $junctions_m2 $junctions_m3 $junctions_mx {junctions small: 7 fingers compared, fail}] {}]

test junctions-abs-outside {as 0.0011 above a drawn 0.0609} -body {
    junctions_case abs_outside tiny
} -result {1 {{M1 fingers 2 of 2: as 0.0609 to 0.062 (drawn 0.0609) ps 0.71 (drawn 0.71) ad 0.1218 (drawn 0.1218) pd 1.42 (drawn 1.42), fail: as off at X0} {junctions tiny: 2 fingers compared, fail}} {}}

test junctions-missing-finger {M2 with 3 of its 4 fingers} -body {
    junctions_case missing_finger
} -result [list 1 [list $junctions_m1 {M2 fingers 3 of 4: as 0.58 (drawn 0.58) ps 4.29 (drawn 4.29) ad 1.16 (drawn 1.16) pd 8.58 (drawn 8.58), fail: 1 missing} $junctions_m3 $junctions_mx {junctions small: 6 fingers compared, fail}] {}]

test junctions-extra-finger {M2 with a fifth finger} -body {
    junctions_case extra_finger
} -result [list 1 [list $junctions_m1 {M2 fingers 5 of 4: as 0.58 (drawn 0.58) ps 4.29 (drawn 4.29) ad 1.16 (drawn 1.16) pd 8.58 (drawn 8.58), fail: 1 too many} $junctions_m3 $junctions_mx {junctions small: 8 fingers compared, fail}] {}]

# inputs that stop the check
test junctions-no-device {a finger from A to B} -body {
    junctions_case no_device
} -match glob -result {2 {} {junctions: */no_device.spice: line 10: X9 (sky130_fd_pr__nfet_01v8_lvt on A G B VSS, w 4 l 0.5) matches no device of */small.spice}}

test junctions-other-width {a finger of M2 with w 4.1} -body {
    junctions_case other_width
} -match glob -result {2 {} {junctions: */other_width.spice: line 6: X2 (sky130_fd_pr__nfet_01v8_lvt on B G VSS VSS, w 4.1 l 0.5) matches no device of */small.spice}}

test junctions-no-finger {M3 left out of the extraction} -body {
    junctions_case no_finger
} -match glob -result {2 {} {junctions: */small.spice: M3 has no finger in */no_finger.spice}}

test junctions-garbled {as written 1.4x5} -body {
    junctions_case garbled
} -match glob -result {2 {} {junctions: */garbled.spice: line 5: X1 has as=1.4x5, not a number}}

test junctions-three-terminals {a finger line without its body} -body {
    junctions_case three_terminals
} -match glob -result {2 {} {junctions: */three_terminals.spice: line 7: X3 has 3 terminals, a MOSFET has 4}}

test junctions-broken-parameter {ps without its value} -body {
    junctions_case broken_parameter
} -match glob -result {2 {} {junctions: */broken_parameter.spice: line 8: X4 has 'ps' where a parameter is expected}}

test junctions-merged {a line of two fingers} -body {
    junctions_case merged
} -match glob -result {2 {} {junctions: */merged.spice: line 10: X6 has m=2, the check reads one finger a line}}

test junctions-expression {ad given as an expression in the schematic} -body {
    junctions_case clean expression
} -match glob -result {2 {} {junctions: */expression.spice: line 5: XM1 has ad='int((nf+1)/2) * W/nf * 0.29', not a number}}

test junctions-parallel-unequal {two devices on the same nets with different as} -body {
    junctions_case clean parallel_unequal
} -match glob -result {2 {} {junctions: */parallel_unequal.spice: line 7: XM2B and XM2A have the same nets, model, w and l but not the same as, their fingers cannot be told apart}}

test junctions-dummies {only dummy fingers, nothing compared} -body {
    junctions_case dummies dummies
} -match glob -result {2 {} {junctions: */dummies.spice: no finger of small has drain and source on different nets, nothing was compared}}

test junctions-other-cell {the extraction of another cell} -body {
    junctions_case other_cell
} -match glob -result {2 {} {junctions: */other_cell.spice: the extraction is of large, the schematic */small.spice of small}}

test junctions-no-subckt {device lines without a .subckt line} -body {
    junctions_case no_subckt
} -match glob -result {2 {} {junctions: */no_subckt.spice: line 3 is outside the subcircuit: 'X0 A G VSS VSS *'}}

test junctions-missing-extracted {no such extraction} -body {
    junctions_case missing
} -match glob -result {2 {} {junctions: */extracted/missing.spice: no such file}}

test junctions-missing-schematic {no such schematic} -body {
    junctions_case clean missing
} -match glob -result {2 {} {junctions: */schematic/missing.spice: no such file}}

test junctions-empty-extracted {an extraction of no bytes} -body {
    junctions_case empty
} -match glob -result {2 {} {junctions: */extracted/empty.spice: no data, the file is empty}}

test junctions-empty-schematic {a schematic of no bytes} -body {
    junctions_run [file join $junctions_cases extracted clean.spice] [file join $junctions_cases extracted empty.spice]
} -match glob -result {2 {} {junctions: */extracted/empty.spice: no data, the file is empty}}

test junctions-truncated-extracted {extraction cut inside a finger line} -body {
    junctions_case truncated
} -match glob -result {2 {} {junctions: */extracted/truncated.spice: no .ends, the file was cut short}}

test junctions-truncated-schematic {schematic cut before its last device} -body {
    junctions_case clean truncated
} -match glob -result {2 {} {junctions: */schematic/truncated.spice: no .ends, the file was cut short}}

test junctions-folder {a folder in place of the extraction} -body {
    junctions_run [file join $junctions_cases extracted] [file join $junctions_cases schematic small.spice]
} -match glob -result {2 {} {junctions: */extracted: could not be read, *}}

test junctions-usage-none {no arguments} -body {
    junctions_run
} -result {2 {} {usage: tclsh check/junctions.tcl EXTRACTED SCHEMATIC}}

test junctions-usage-one {the extraction alone} -body {
    junctions_run [file join $junctions_cases extracted clean.spice]
} -result {2 {} {usage: tclsh check/junctions.tcl EXTRACTED SCHEMATIC}}

test junctions-usage-three {a third argument} -body {
    junctions_run [file join $junctions_cases extracted clean.spice] [file join $junctions_cases schematic small.spice] extra
} -result {2 {} {usage: tclsh check/junctions.tcl EXTRACTED SCHEMATIC}}

cleanupTests
