set study_extracted [file join $root study dtmos_element extracted.tcl]

proc parse_call {text} {
    study_call $::study_extracted [list extracted::parse $text dtmos tt]
}

set figures_tt {dtmos tt: dv_m40_mv=57.252, vx_m40_mv=386.94, dv_27_mv=70.856, vx_27_mv=335.42, dv_125_mv=91.182, vx_125_mv=254.27}

test extracted-parse {the six figures of one corner} -body {
    parse_call "Running\n$::figures_tt\nNot a sign-off."
} -result {0 {dv_m40_mv 57.252 vx_m40_mv 386.94 dv_27_mv 70.856 vx_27_mv 335.42 dv_125_mv 91.182 vx_125_mv 254.27} {}}

test extracted-parse-other-corner {figures of another corner are not taken} -body {
    lindex [parse_call [string map {"tt:" "ss_cold:"} $::figures_tt]] 2
} -result {EXTRACTED INPUT: no figures of dtmos at tt}

test extracted-parse-empty {no output at all} -body {
    lindex [parse_call ""] 2
} -result {EXTRACTED INPUT: no figures of dtmos at tt}

test extracted-parse-missing {a figure left out} -body {
    lindex [parse_call [string map {", dv_125_mv=91.182" ""} $::figures_tt]] 2
} -result {EXTRACTED INPUT: no dv_125_mv of dtmos at tt}

test extracted-parse-garbled {a value that is not a number} -body {
    lindex [parse_call [string map {=70.856 =70.8x6} $::figures_tt]] 2
} -result {EXTRACTED INPUT: garbled figure 'dv_27_mv=70.8x6' of dtmos at tt}

test extracted-parse-nan {nan is not a figure} -body {
    lindex [parse_call [string map {=70.856 =nan} $::figures_tt]] 2
} -result {EXTRACTED INPUT: garbled figure 'dv_27_mv=nan' of dtmos at tt}

test extracted-parse-cut {a line cut after its name} -body {
    lindex [parse_call "dtmos tt: dv_m40_mv="] 2
} -result {EXTRACTED INPUT: garbled figure 'dv_m40_mv=' of dtmos at tt}

# the difference is extracted less schematic, in both orders
test extracted-table-order {difference keeps its sign either way} -body {
    study_call $::study_extracted {
        set up [dict create dv_m40_mv 2 dv_27_mv 1 dv_125_mv 1 vx_m40_mv 1 vx_27_mv 1 vx_125_mv 1]
        set down [dict create dv_m40_mv 1 dv_27_mv 1 dv_125_mv 1 vx_m40_mv 1 vx_27_mv 1 vx_125_mv 1]
        set a [lindex [extracted::table [dict create tt [dict create extracted $up schematic $down]]] 0]
        set b [lindex [extracted::table [dict create tt [dict create extracted $down schematic $up]]] 0]
        list [lindex $a end] [lindex $b end]
    }
} -result {0 {+1.000 -1.000} {}}

proc sensed_call {text} {
    study_call $::study_extracted [list extracted::sensed $text]
}

set bandgap_lines [join {
    "XMD1 x x VSS x sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 mult=3"
    "+ m=3"
    "XMD2 d2 d2 VSS d2 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2"
    "+ mult=24 m=24"
    "XR0 y r0_1 VSS res"
} \n]

test extracted-sensed {each element behind its own 0 V source, after its continuation} -body {
    sensed_call $::bandgap_lines
} -result [list 0 [join {
    "XMD1 e1 e1 VSS e1 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 mult=3"
    "+ m=3"
    "Vsense1 x e1 0"
    "XMD2 e2 e2 VSS e2 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2"
    "+ mult=24 m=24"
    "Vsense2 d2 e2 0"
    "XR0 y r0_1 VSS res"
} \n] {}]

test extracted-sensed-last {an element on the last line} -body {
    lindex [split [lindex [sensed_call "XMD2 d2 d2 VSS d2 nfet\nXMD1 x x VSS x nfet"] 1] \n] end
} -result {Vsense1 x e1 0}

test extracted-sensed-missing {no D2 element} -body {
    lindex [sensed_call "XMD1 x x VSS x nfet"] 2
} -result {EXTRACTED INPUT: the bandgap netlist has 0 instances XMD2 on their own node, not 1}

test extracted-sensed-moved {D1 on another node is not taken} -body {
    lindex [sensed_call "XMD1 x x VSS y nfet\nXMD2 d2 d2 VSS d2 nfet"] 2
} -result {EXTRACTED INPUT: the bandgap netlist has 0 instances XMD1 on their own node, not 1}

test extracted-sensed-twice {D1 written twice} -body {
    lindex [sensed_call "XMD1 x x VSS x nfet\nXMD1 x x VSS x nfet\nXMD2 d2 d2 VSS d2 nfet"] 2
} -result {EXTRACTED INPUT: the bandgap netlist has 2 instances XMD1 on their own node, not 1}

test extracted-currents-no-netlist {a missing netlist} -body {
    lindex [study_call $::study_extracted {extracted::currents no_such.spice scratch}] 2
} -result {EXTRACTED INPUT: no bandgap netlist no_such.spice}

cleanupTests
