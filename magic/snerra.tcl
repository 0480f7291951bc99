# Snerra layout primitives for sky130A, drawn into the current edit cell.
# All coordinates and sizes are in um.

namespace eval snerra {
    variable kit sky130A
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt}
    variable wmax 100.0
    # a longer finger leaves the middle of its diffusion beyond the
    # latch-up reach of the tap columns on both sides of it
    variable lmax 25.0

    # routing rules, a little above the kit's minimum values
    variable gap 0.5
    variable track_pitch 0.8
    variable track_width 0.4
    variable strap_gap 1.0
    variable strap_pitch 1.0
    variable strap_width 0.4
    variable clearance 1.0
    variable ring_min 0.41
    variable ring_max 10.0
    variable tap_width 0.6
    variable tap_clear 0.7
    variable tap_reach 14.0

    variable counter 0
    variable library [file join [file dirname [file normalize [info script]]] snerra]
}

foreach part {checks paint tags drc fingers rows rings guardring ccpair mirror resarray caparray dtmos} {
    source [file join $snerra::library $part.tcl]
}
unset part
