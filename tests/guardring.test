source [file join $root check guardring.tcl]
set ring_cases [file join $root tests cases guardring]

proc ring_check {path} {
    return [dict get [guardring::check $path] lines]
}

proc ring_case {name} {
    return [ring_check [file join $::ring_cases ring_$name.mag]]
}

proc built {cell} {
    return [file join $::root build mag $cell.mag]
}

# a generator's drawing, flattened with its tags and saved in the scratch
# folder, as the check reads files only
proc ring_drawing {name script} {
    fresh
    uplevel 1 $script
    set tags [property]
    flatten $name
    load $name
    foreach pair $tags {
        property {*}$pair
    }
    save $name.mag
    return [ring_check $name.mag]
}

# exit status and last line of the check run on its own
proc ring_run {args} {
    global root
    set command [list magic -dnull -noconsole -rcfile [file join $root magic magicrc] \
        [file join $root check guardring.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$command < /dev/null 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return [list crashed $output]
        }
        set output [string range $output 0 [string last \n $output]]
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

# tap records of a .mag read one by one: the rectangles of each kind and
# the count of connected groups they form
proc tap_records {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rects [dict create p {} n {}]
    set kinds {psubdiff p psubdiffcont p nsubdiff n nsubdiffcont n}
    set section {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {[dict exists $kinds $section] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend rects [dict get $kinds $section] [list $x0 $y0 $x1 $y1]
        }
    }
    set result {}
    foreach kind {p n} {
        set members [dict get $rects $kind]
        set labels [lrepeat [llength $members] {}]
        set groups 0
        for {set i 0} {$i < [llength $members]} {incr i} {
            if {[lindex $labels $i] ne ""} continue
            incr groups
            set stack [list $i]
            lset labels $i $groups
            while {[llength $stack] > 0} {
                set j [lindex $stack end]
                set stack [lrange $stack 0 end-1]
                lassign [lindex $members $j] x0 y0 x1 y1
                for {set k 0} {$k < [llength $members]} {incr k} {
                    if {[lindex $labels $k] ne ""} continue
                    lassign [lindex $members $k] a0 b0 a1 b1
                    if {$x0 <= $a1 && $a0 <= $x1 && $y0 <= $b1 && $b0 <= $y1} {
                        lset labels $k $groups
                        lappend stack $k
                    }
                }
            }
        }
        lappend result $kind [llength $members] $groups
    }
    return $result
}

# cases drawn by tests/cases/guardring/generate.tcl
test ringcheck-intact {an intact p+ ring passes} -body {
    ring_case intact
} -result {{pass pair: closed p+ ring, contacted, at 0 0 12.98 10.19} {guardring ring_intact: 1 group, 1 closed ring, pass}}

test ringcheck-intact-n {an intact n+ ring in its n-well passes} -body {
    ring_case intact_n
} -result {{pass pair: closed n+ ring, contacted, at 0 0 12.98 10.235} {guardring ring_intact_n: 1 group, 1 closed ring, pass}}

test ringcheck-gap {a gap of one grid step in the left side} -body {
    ring_case gap
} -result {{fail pair: p+ ring open at 0 5.098 over 0.005 um} {guardring ring_gap: 1 group, 0 closed rings, 1 failed}}

test ringcheck-gap-top {a gap of one grid step in the top side} -body {
    ring_case gap_top
} -result {{fail pair: p+ ring open at 6.492 10.19 over 0.005 um} {guardring ring_gap_top: 1 group, 0 closed rings, 1 failed}}

test ringcheck-uncontacted {tap without contact over 1.2 um} -body {
    ring_case uncontacted
} -result {{fail pair: p+ ring not contacted at 6.49 10.07 over 1.2 um} {guardring ring_uncontacted: 1 group, 1 closed ring, 1 failed}}

test ringcheck-wrong-type {an n+ ring around a p group} -body {
    ring_case wrong_type
} -result {{fail pair: n+ ring around a p group at 0 0 12.98 10.19} {guardring ring_wrong_type: 1 group, 0 closed rings, 1 failed}}

test ringcheck-wrong-well {a p+ ring partly in an n-well} -body {
    ring_case wrong_well
} -result {{fail pair: p+ ring in an n-well at 12.63 10.13} {guardring ring_wrong_well: 1 group, 1 closed ring, 1 failed}}

test ringcheck-well-painted {n-well painted over a p+ side, which Magic turns into n+ tap} -body {
    ring_case well_painted
} -result {{fail pair: p+ ring open at 12.28 5.095 over 9.19 um} {guardring ring_well_painted: 1 group, 0 closed rings, 1 failed}}

test ringcheck-out-of-well {an n+ ring partly outside its n-well} -body {
    ring_case out_of_well
} -result {{fail pair: n+ ring outside the n-well at 0.06 3} {guardring ring_out_of_well: 1 group, 1 closed ring, 1 failed}}

test ringcheck-no-ring {the ring taken away} -body {
    ring_case no_ring
} -result {{fail pair: no p+ ring within 6 um of the box 2 1.5 10.98 8.69} {guardring ring_no_ring: 1 group, 0 closed rings, 1 failed}}

test ringcheck-within {inner edge exactly at the reach} -body {
    ring_case within
} -result {{pass pair: closed p+ ring, contacted, at -4.5 -5 17.48 15.19} {guardring ring_within: 1 group, 1 closed ring, pass}}

test ringcheck-past {inner edge one grid step past the reach} -body {
    ring_case past
} -result {{fail pair: no p+ ring within 6 um of the box 2 1.5 10.98 8.69, the nearest p+ tap is 6.005 um away} {guardring ring_past: 1 group, 0 closed rings, 1 failed}}

test ringcheck-in-child {a ring drawn in a subcell placed off the origin} -body {
    ring_case in_child
} -result {{pass pair: closed p+ ring, contacted, at 20 10 32.98 20.19} {guardring ring_in_child: 1 group, 1 closed ring, pass}}

test ringcheck-untagged {a layout without tags passes and says so} -body {
    ring_case untagged
} -result {{pass ring_untagged: no tagged device group} {guardring ring_untagged: 0 groups, 0 closed rings, pass}}

test ringcheck-bad-tag {a tag that does not parse} -body {
    ring_case bad_tag
} -result {{fail ring_bad_tag: unparsed tag snerra_ring_pair 'p 2.0 1.5 wide 8.69'} {guardring ring_bad_tag: not checked, fail}}

test ringcheck-missing {no layout file} -body {
    lindex [ring_case missing] 0
} -match glob -result {fail */ring_missing.mag: no such layout}

test ringcheck-garbled {records overwritten} -body {
    lindex [ring_case garbled] 0
} -match glob -result {fail */ring_garbled.mag: unparsed line 198 'rect 812 -40 8#1 @@x'}

test ringcheck-truncated {a file cut short} -body {
    lindex [ring_case truncated] 0
} -match glob -result {fail */ring_truncated.mag: cut short, no '<< end >>' line}

test ringcheck-no-kit {a layout of another technology} -body {
    lindex [ring_case no_kit] 0
} -match glob -result {fail */ring_no_kit.mag: tech 'nokit', not sky130A}

test ringcheck-bad-section {a section that names no layer} -body {
    lindex [ring_case bad_section] 0
} -match glob -result {fail */ring_bad_section.mag: unknown section 'psubdif' at line *}

test ringcheck-not-magic {a file that is no Magic layout} -body {
    lindex [ring_case not_magic] 0
} -match glob -result {fail */ring_not_magic.mag: not a Magic layout (first line 'GDSII stream, not a Magic layout')}

test ringcheck-no-paint {a file that loads as a cell without paint} -body {
    lindex [ring_case no_paint] 0
} -match glob -result {fail */ring_no_paint.mag: the loaded cell has no paint}

test ringcheck-failures-counted {every failing case counts as failed} -body {
    set counts {}
    foreach name {gap uncontacted wrong_type no_ring past missing garbled bad_tag} {
        lappend counts [dict get [guardring::check [file join $ring_cases ring_$name.mag]] failures]
    }
    set counts
} -result {1 1 1 1 1 1 1 1}

test ringcheck-stopped {an error inside the check fails the layout} -setup {
    rename guardring::judge guardring::judge_kept
    proc guardring::judge {kind box} {
        error "planted error"
    }
} -body {
    lindex [ring_case intact] end
} -cleanup {
    rename guardring::judge {}
    rename guardring::judge_kept guardring::judge
} -match glob -result {guardring */ring_intact.mag: not checked, fail}

# the check run on its own
test ringcheck-run-pass {exit status 0 on an intact ring} -body {
    ring_run [file join $ring_cases ring_intact.mag]
} -result {0 {guardring ring_intact: 1 group, 1 closed ring, pass}}

test ringcheck-run-fail {exit status 1 on a gap} -body {
    ring_run [file join $ring_cases ring_gap.mag]
} -result {1 {guardring ring_gap: 1 group, 0 closed rings, 1 failed}}

test ringcheck-run-missing {exit status 1 on a missing layout} -body {
    lindex [ring_run [file join $ring_cases ring_missing.mag]] 0
} -result 1

test ringcheck-run-orphan {a layout whose subcell file is missing} -body {
    file copy -force [file join $ring_cases ring_in_child.mag] orphan.mag
    ring_run orphan.mag
} -result {1 {guardring orphan.mag: not checked, fail}}

test ringcheck-run-usage {exit status 2 without a layout} -body {
    lindex [ring_run] 0
} -result 2

# rings as the generators draw them, at the narrowest and widest ring
test ringcheck-reach-ccpair {pair rings of 0.41 and 10 um lie within the reach} -body {
    set lines {}
    foreach {device ring} {nfet_01v8 0.41 pfet_01v8 10} {
        lappend lines [lindex [ring_drawing reach_ccpair_[string range $device 0 0]fet \
            [list snerra::ccpair $device 1 0.5 4 ABBA/BAAB -ring $ring]] end]
    }
    set lines
} -result {{guardring reach_ccpair_nfet: 1 group, 1 closed ring, pass} {guardring reach_ccpair_pfet: 1 group, 1 closed ring, pass}}

test ringcheck-reach-mirror {mirror rings of 10 and 0.41 um lie within the reach} -body {
    set lines {}
    foreach {device ring} {nfet_01v8 10 pfet_01v8 0.41} {
        lappend lines [lindex [ring_drawing reach_mirror_[string range $device 0 0]fet \
            [list snerra::mirror $device 2 1 {1 1 4} 1 -fingers 2 -rows 2 -ring $ring]] end]
    }
    set lines
} -result {{guardring reach_mirror_nfet: 1 group, 1 closed ring, pass} {guardring reach_mirror_pfet: 1 group, 1 closed ring, pass}}

test ringcheck-open-array {an array drawn without its ring fails} -body {
    lindex [ring_drawing open_mirror {snerra::mirror nfet_01v8 2 1 {1 1} 1 -ring 0}] 0
} -match glob -result {fail mirror: p+ ring open at *}

# the test cells, after make layouts
test ringcheck-cell-guardring {two rings in prim_guardring} -body {
    ring_check [built prim_guardring]
} -result {{pass GN: closed p+ ring, contacted, at -1.5 -1.5 7.66 8.09} {pass GP: closed n+ ring, contacted, at 10.785 -1.5 19.945 8.135} {guardring prim_guardring: 2 groups, 2 closed rings, pass}}

test ringcheck-cell-ccpair {one ring in prim_ccpair} -body {
    lindex [ring_check [built prim_ccpair]] end
} -result {guardring prim_ccpair: 1 group, 1 closed ring, pass}

test ringcheck-cell-mirror {one ring in prim_mirror} -body {
    lindex [ring_check [built prim_mirror]] end
} -result {guardring prim_mirror: 1 group, 1 closed ring, pass}

test ringcheck-cell-records {the ring count agrees with the tap records of prim_guardring} -body {
    set records [tap_records [built prim_guardring]]
    set rings [dict get [guardring::check [built prim_guardring]] rings]
    list $records $rings
} -result {{p 12 1 n 12 1} 2}

cleanupTests
