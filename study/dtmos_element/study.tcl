source [file join [file dirname [file normalize [info script]]] .. tables.tcl]

set temperatures {}
for {set t -40} {$t <= 125} {incr t 5} {
    lappend temperatures [expr {double($t)}]
}
lappend temperatures 27.0
set corners {tt ss ff}
set kelvin 273.15
set boltzmann_over_q 8.617333e-5

# k/q as the bsim4 code has it, for the hand calculation of its junction
set bsim4_boltzmann_over_q 8.617087e-5

# element and core
set d1_units 3
set ratio 8
set unit_current 0.11e-6
set output_mirror 6
set r3_units 7
set search {8 9 10 11 12 13}
set unit_ohm 19.0e3

# R0 of 10 units keeps the branch near 0.75 uA, and R1 is the best whole
# unit count at that R0 in the tt search of each unit
set chosen_r0_units 10

# units as drawn, w per finger (um)
set gate_length 1
set contacted_diffusion 0.29
set units {separate {fingers 1 w 20} shared {fingers 2 w 10}}

# sky130 rules and library spacings for the well plan (um)
set diffusion_spacing 0.27
set tap_gap 0.5
set tap_width 0.6
set tap_to_nwell 0.13
set nwell_inside_dnwell 1.03
set nwell_outside_dnwell 0.4
set dnwell_spacing 6.3
set well_positions 12

set resistor "sky130_fd_pr__res_high_po_0p69 l=39.3 mult=1"
set diode sky130_fd_pr__model__parasitic__diode_ps2dn
set kit_device sky130_fd_pr__nfet_01v8

proc fail {message} {
    puts stderr "study.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc number {text path} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        fail "$path: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# columns of a wrdata table by vector name
proc read_table {path {rows 0}} {
    set lines [lsearch -all -inline -not -regexp [split [slurp $path] \n] {^\s*$}]
    if {[llength $lines] < 2} {
        fail "$path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path: a row of [llength $fields] columns under [llength $names] names"
        }
        set k 0
        foreach field $fields {
            lset columns $k end+1 [number $field $path]
            incr k
        }
    }
    set count [expr {[llength $lines] - 1}]
    if {$rows && $count != $rows} {
        fail "$path: $count rows, not $rows"
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    if {![dict exists $table temperature]} {
        fail "$path has no temperature column"
    }
    set found [lsort -real -unique [dict get $table temperature]]
    set expected [lsort -real -unique $::temperatures]
    if {[llength $found] != [llength $expected]
            || [lmap a $found b $expected {expr {$a == $b}}] ne [lrepeat [llength $found] 1]} {
        fail "$path: temperatures are not -40 to 125 C in 5 C steps and 27 C"
    }
    dict set table path $path
    return $table
}

proc column {table name} {
    if {![dict exists $table $name]} {
        fail "[dict get $table path] has no column $name"
    }
    return [dict get $table $name]
}

proc thermal {temperature} {
    return [expr {$::boltzmann_over_q * ($temperature + $::kelvin)}]
}

proc at {values temperature value} {
    set index [lsearch -exact -real $temperature $value]
    if {$index < 0} {
        fail "no row at $value C"
    }
    return [lindex $values $index]
}

proc scaled {values factor} {
    return [lmap v $values {expr {$v * $factor}}]
}

proc box {values temperature} {
    set at27 [at $values $temperature 27.0]
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$span / ($at27 * 165.0) * 1e6}]
}

# units

proc unit_get {unit key} {
    return [dict get $::units $unit $key]
}

# source strips in the middle, so an even finger count has its drains outside
proc junctions {fingers w contact} {
    set sources [expr {$fingers % 2 ? ($fingers + 1) / 2 : $fingers / 2}]
    set drains [expr {$fingers + 1 - $sources}]
    return [dict create \
        as [expr {$sources * $contact * $w}] ps [expr {$sources * 2 * ($contact + $w)}] \
        ad [expr {$drains * $contact * $w}] pd [expr {$drains * 2 * ($contact + $w)}]]
}

proc unit_junctions {unit} {
    return [junctions [unit_get $unit fingers] [unit_get $unit w] $::contacted_diffusion]
}

proc unit_device {unit} {
    set fingers [unit_get $unit fingers]
    set junction [unit_junctions $unit]
    dict with junction {}
    return [format "%s w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g" $::kit_device \
        [expr {$fingers * [unit_get $unit w]}] $::gate_length $fingers $ad $as $pd $ps]
}

proc unit_footprints {path} {
    set boxes [dict create]
    foreach line [split [string trim [slurp $path]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            fail "$path: not a unit footprint"
        }
        dict set boxes {*}[lrange $fields 0 1] [lmap value [lrange $fields 2 end] {number $value $path}]
    }
    if {[lsort [dict keys $boxes]] ne [lsort [dict keys $::units]]} {
        fail "$path: not the units [dict keys $::units]"
    }
    dict for {unit layers} $boxes {
        if {[lsort [dict keys $layers]] ne {bbox metal1 ndiff poly}} {
            fail "$path: $unit is not a unit footprint"
        }
    }
    return $boxes
}

proc size {bbox} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# well plan

proc well {positions footprint {rows 1}} {
    lassign $footprint width height
    set columns [expr {$positions / $rows}]
    set margin [expr {$::tap_gap + $::tap_width + $::tap_to_nwell + $::nwell_inside_dnwell}]
    set across [expr {$columns * $width + ($columns - 1) * $::diffusion_spacing}]
    set along [expr {$rows * $height + ($rows - 1) * $::diffusion_spacing}]
    return [list [expr {$across + 2 * $margin}] [expr {$along + 2 * $margin}]]
}

# rows of units are spaced like units in a row, which also clears the poly
# and metal1 at the unit's ends
proc node_wells {footprint} {
    set slot [well $::well_positions $footprint]
    set smaller [well 8 $footprint]
    set stacked [well $::well_positions $footprint 2]
    return [dict create \
        row [dict create x [list $slot $slot] d2 [list $slot $slot]] \
        smaller [dict create x [list $smaller $smaller] d2 [list $slot $slot]] \
        stacked [dict create x [list $stacked $stacked] d2 [list $stacked $stacked]]]
}

proc area_perimeter {wells} {
    set area 0
    set perimeter 0
    foreach size $wells {
        lassign $size width height
        set area [expr {$area + $width * $height}]
        set perimeter [expr {$perimeter + 2 * ($width + $height)}]
    }
    return [list $area $perimeter]
}

# generated decks

proc chain {name top bottom count} {
    set nodes [list $top]
    for {set k 1} {$k < $count} {incr k} {
        lappend nodes ${name}_$k
    }
    lappend nodes $bottom
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "x${name}_$k [lindex $nodes $k] [lindex $nodes $k+1] 0 $::resistor"
    }
    return $lines
}

# sense adds 0 V sources at the source and the body pin of each element
proc element {prefix name node units device sense} {
    if {!$sense} {
        return [list "x${prefix}_$name $node $node 0 $node $device mult=$units m=$units"]
    }
    set source ${prefix}_${name}s
    set body ${prefix}_${name}b
    return [list "v$body $node $body 0" "v$source $source 0 0" \
        "x${prefix}_$name $node $node $source $body $device mult=$units m=$units"]
}

proc core {prefix unit r0_units r1_units {diodes {}} {sense 0}} {
    foreach node {x y d vg out} {
        set $node ${prefix}_$node
    }
    set device [unit_device $unit]
    # the mirrors only source current, and the start-up source removes the
    # zero-current solution and gives below 1e-21 A at the operating point
    set lines [list "* core $prefix: $unit unit, r0 of $r0_units units, r1 and r2 of $r1_units" \
        "e$prefix $vg 0 $x $y 1e6" \
        "b${prefix}_1 0 $x i=1u*positive(v($vg))" \
        "b${prefix}_2 0 $y i=1u*positive(v($vg))" \
        "b${prefix}_4 0 $out i=${::output_mirror}u*positive(v($vg))" \
        "b${prefix}_start 0 $x i=1u*exp(-positive(v($vg))/0.02)"]
    lappend lines {*}[element $prefix d1 $x $::d1_units $device $sense]
    lappend lines {*}[element $prefix d2 $d [expr {$::d1_units * $::ratio}] $device $sense]
    lappend lines {*}[chain ${prefix}_r0 $y $d $r0_units]
    lappend lines {*}[chain ${prefix}_r1 $x 0 $r1_units]
    lappend lines {*}[chain ${prefix}_r2 $y 0 $r1_units]
    lappend lines {*}[chain ${prefix}_r3 $out 0 $::r3_units]
    dict for {node size} $diodes {
        lassign $size area perimeter
        set target [expr {$node eq "x" ? $x : $d}]
        lappend lines [format "x%s_leak_%s 0 %s %s area=%.2f perim=%.2f" \
            $prefix $node $target $::diode $area $perimeter]
    }
    lappend lines ".nodeset v($vg)=0.75 v($x)=0.3 v($y)=0.3 v($d)=0.27"
    return $lines
}

# the default reltol of 1e-3 moves VREF at 125 C by up to 0.3 mV, and the
# default gmin of 1e-12 adds 0.4 pA per unit to the source junction, more
# than the shared-source unit carries at -40 C
proc deck {title cores output {extra {}}} {
    set lines [list $title ".include models.spice" \
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15 gmin=1e-21" \
        ".func positive(v) {(v + sqrt(v * v + 4e-8)) / 2}" ""]
    set vectors {}
    foreach {prefix body} $cores {
        lappend lines {*}$body ""
        lappend vectors v(${prefix}_out) v(${prefix}_vg) v(${prefix}_x)-v(${prefix}_y)
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "set appendwrite" \
        "foreach temperature [lmap t $::temperatures {format %g $t}]" \
        "  option temp=\$temperature" "  op" "  let temperature = \$temperature" \
        "  wrdata $output temperature [join [concat $vectors $extra]]" \
        "  unset wr_vecnames" end .endc "" .end
    return "[join $lines \n]\n"
}

proc search_range {r0_units} {
    return [list [expr {int(floor(3.6 * $r0_units))}] [expr {int(ceil(4.6 * $r0_units))}]]
}

proc search_deck {unit r0_units} {
    lassign [search_range $r0_units] low high
    set cores {}
    for {set r1 $low} {$r1 <= $high} {incr r1} {
        lappend cores c$r1 [core c$r1 $unit $r0_units $r1]
    }
    return [deck "ideal-amplifier cores of the $unit unit with r0 of $r0_units units" $cores search.txt]
}

proc wells_deck {build} {
    lassign [chosen $build shared] r0_units r1_units
    set footprint [size [dict get [unit_footprints [file join $build unit.txt]] shared bbox]]
    set cores [list plain [core plain shared $r0_units $r1_units]]
    set extra {}
    dict for {plan nodes} [node_wells $footprint] {
        set diodes [dict map {node wells} $nodes {area_perimeter $wells}]
        lappend cores $plan [core $plan shared $r0_units $r1_units $diodes]
        foreach node [dict keys $nodes] {
            lappend extra "@d.x${plan}_leak_$node.d$::diode\[id\]"
        }
    }
    return [deck "cores of the shared unit with r0 of $r0_units and r1 of $r1_units units, with and without ps2dn" \
        $cores wells.txt $extra]
}

# the chosen core of each unit, and its best core where that differs
proc source_cores {build} {
    set cores {}
    foreach unit [dict keys $::units] {
        set results [search_results $build $unit]
        set chosen [chosen_pair $results]
        set best [best $results]
        lappend cores $unit [list $unit {*}$chosen]
        if {$best ne $chosen} {
            lappend cores ${unit}_best [list $unit {*}$best]
        }
    }
    return $cores
}

proc source_deck {build} {
    set cores {}
    set extra {}
    foreach {prefix setting} [source_cores $build] {
        lassign $setting unit r0_units r1_units
        lappend cores $prefix [core $prefix $unit $r0_units $r1_units {} 1]
        lappend extra v(${prefix}_x) v(${prefix}_d)
        foreach name {d1b d1s d2b d2s} {
            lappend extra i(v${prefix}_$name)
        }
    }
    return [deck "ideal-amplifier cores with the element source and body currents" \
        $cores source.txt $extra]
}

# results

proc check_core {data prefix what} {
    set current [scaled [column $data v(${prefix}_vg)] 1e-6]
    set offset [lmap v [column $data v(${prefix}_x)-v(${prefix}_y)] {expr {abs($v)}}]
    if {[tcl::mathfunc::min {*}$current] < 0.1e-6 || [tcl::mathfunc::max {*}$offset] > 1e-4} {
        fail "core $prefix $what left its operating point"
    }
    return $current
}

proc search_results {build unit} {
    set results {}
    foreach r0_units $::search {
        set path [file join $build tt search_${unit}_$r0_units search.txt]
        set data [read_table $path [llength $::temperatures]]
        set temperature [dict get $data temperature]
        set prefixes {}
        foreach name [dict keys $data] {
            if {[string match v(c* $name]} {
                lappend prefixes [lindex [split [string range $name 2 end] _] 0]
            }
        }
        lassign [search_range $r0_units] low high
        if {[llength [lsort -unique $prefixes]] != $high - $low + 1} {
            fail "$path does not hold every core from $low to $high units"
        }
        foreach prefix [lsort -unique $prefixes] {
            set vref [column $data v(${prefix}_out)]
            set current [check_core $data $prefix "of the $unit unit with r0 of $r0_units units"]
            lappend results [list $r0_units [string range $prefix 1 end] [box $vref $temperature] \
                [at $current $temperature 27.0] [at $vref $temperature 27.0]]
        }
    }
    return $results
}

proc best {results} {
    return [lrange [lindex [lsort -real -index 2 $results] 0] 0 1]
}

proc chosen_pair {results} {
    return [best [lsearch -all -inline -index 0 -exact $results $::chosen_r0_units]]
}

proc chosen {build unit} {
    return [chosen_pair [search_results $build $unit]]
}

# terminal voltage and slope per decade at a current, from a sweep
proc slope_at {voltage current target} {
    set low 0
    set high [llength $current]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $current $middle] < $target} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set index $low
    if {$index == 0 || $index >= [llength $current]} {
        fail "current $target outside the sweep"
    }
    set low [expr {$index - 1}]
    set v0 [lindex $voltage $low]
    set v1 [lindex $voltage $index]
    set i0 [lindex $current $low]
    set i1 [lindex $current $index]
    set fraction [expr {(log($target) - log($i0)) / (log($i1) - log($i0))}]
    set terminal [expr {$v0 + $fraction * ($v1 - $v0)}]
    set decade [expr {($v1 - $v0) / (log10($i1) - log10($i0))}]
    return [list $terminal $decade]
}

proc pick {values temperature value} {
    set picked {}
    foreach v $values t $temperature {
        if {$t == $value} {
            lappend picked $v
        }
    }
    return $picked
}

proc line_fit {x y} {
    set count [llength $x]
    set x_mean [expr {[tcl::mathop::+ {*}$x] / $count}]
    set y_mean [expr {[tcl::mathop::+ {*}$y] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach a $x b $y {
        set sxy [expr {$sxy + ($a - $x_mean) * ($b - $y_mean)}]
        set sxx [expr {$sxx + ($a - $x_mean) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$y_mean - $slope * $x_mean}]]
}

proc read_op {path} {
    set lines [split [string trim [slurp $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $lines] != 2 || [llength $names] != [llength $values]} {
        fail "$path: not an operating point"
    }
    set op [dict create]
    foreach name $names value $values {
        dict set op $name [number $value $path]
    }
    foreach name {v id gm gmbs gds ibs} {
        if {![dict exists $op $name]} {
            fail "$path: no $name"
        }
    }
    return $op
}

# kit model

# the continuation lines of a netlist joined to their statements
proc statements {path} {
    set joined {}
    foreach line [split [slurp $path] \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } elseif {![string match {\**} $line]} {
            lappend joined $line
        }
    }
    return $joined
}

# the bin of the kit's nfet_01v8 for a device, with its parameters
proc kit_model {length widths} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set inside 0
    set base {}
    set models [dict create]
    foreach statement [statements $path] {
        if {[regexp "^\\.subckt\\s+$::kit_device\\s" $statement]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $statement]} {
            break
        } elseif {$inside && [regexp -nocase {^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $statement -> name]} {
            set base $name
        } elseif {$inside && [regexp {^\.model\s+(\S+)\s+nmos\s+(.*)$} $statement -> name body]} {
            set parameters [dict create]
            foreach {- key value} [regexp -all -inline {(?:^|\s)(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $body] {
                dict set parameters [string tolower $key] $value
            }
            dict set models $name $parameters
        }
    }
    if {$base eq {} || [dict size $models] == 0} {
        fail "$path: no $::kit_device subcircuit with binned models"
    }
    set picked {}
    foreach width $widths {
        set matches {}
        dict for {name parameters} $models {
            if {![string match $base.* $name]} continue
            lassign [lmap key {lmin lmax wmin wmax} {dict get $parameters $key}] lmin lmax wmin wmax
            set l [expr {$length * 1e-6}]
            set w [expr {$width * 1e-6}]
            if {$l >= $lmin && $l < $lmax && $w >= $wmin && $w < $wmax} {
                lappend matches $name
            }
        }
        if {[llength $matches] != 1} {
            fail "$path: [llength $matches] bins for l $length and w $width"
        }
        lappend picked {*}$matches
    }
    if {[llength [lsort -unique $picked]] != 1} {
        fail "$path: w of $widths fall in different bins ($picked)"
    }
    set name [lindex $picked 0]
    set parameters [dict get $models $name]
    foreach {key default} {jswgs 0 mtrlmod 0 wlc 0 wwc 0 wwlc 0 dwc 0} {
        if {![dict exists $parameters $key]} {
            dict set parameters $key $default
        }
    }
    if {![dict exists $parameters dwj]} {
        dict set parameters dwj [dict get $parameters dwc]
    }
    foreach key {jss jsws jswgs njs xtis tnom permod version diomod dwj wlc wwc wwlc mtrlmod lmin lmax wmin wmax} {
        if {![dict exists $parameters $key]} {
            fail "$path: $name has no $key"
        }
        dict set parameters $key [number [dict get $parameters $key] $path]
    }
    # the band gap below is the one that bsim4 uses when mtrlmod is 0, and
    # dwj has no width or length terms
    foreach {key value} {mtrlmod 0 wlc 0 wwc 0 wwlc 0 diomod 1} {
        if {[dict get $parameters $key] != $value} {
            fail "$path: $name has $key [dict get $parameters $key], outside the hand calculation"
        }
    }
    return [dict create name $name parameters $parameters]
}

proc band_gap {kelvin} {
    return [expr {1.16 - 7.02e-4 * $kelvin ** 2 / ($kelvin + 1108.0)}]
}

# reports

proc report_units {build} {
    set footprints [unit_footprints [file join $build unit.txt]]
    set rows {}
    dict for {unit layers} $footprints {
        lassign [size [dict get $layers bbox]] width height
        lassign [size [dict get $layers ndiff]] across along
        set fingers [unit_get $unit fingers]
        set contact [expr {($across - $fingers * $::gate_length) / ($fingers + 1)}]
        set drawn [junctions $fingers $along $contact]
        set deck [unit_junctions $unit]
        set cells {}
        foreach key {as ps ad pd} {
            if {abs([dict get $drawn $key] - [dict get $deck $key]) > 0.005} {
                fail "$unit unit: drawn $key of [dict get $drawn $key] against [dict get $deck $key] in the decks"
            }
            lappend cells [format %.2f [dict get $drawn $key]]
        }
        if {abs($along - [unit_get $unit w]) > 0.005} {
            fail "$unit unit: drawn finger of $along um, not [unit_get $unit w] um"
        }
        lappend rows [list $unit $fingers [format %.2f $along] [format "%.2f x %.2f" $width $height] \
            [format %.2f $contact] {*}$cells]
    }
    table "units drawn by the kit's generator without guard ring, junctions from the drawn diffusion (um, um2)" \
        {unit nf {w per nf} footprint {contacted diff} as ps ad pd} $rows
    return $footprints
}

proc report_ps2dn {build} {
    set rows {}
    foreach corner $::corners {
        set data [read_table [file join $build $corner junction.txt] [llength $::temperatures]]
        set temperature [dict get $data temperature]
        foreach t {-40.0 27.0 85.0 125.0} {
            lappend rows [list $corner [format %g $t] \
                [format %.4g [expr {[at [column $data per_area] $temperature $t] * 1e12}]] \
                [format %.4g [expr {[at [column $data per_perim] $temperature $t] * 1e12}]]]
        }
    }
    table "ps2dn leakage at 0.4 V reverse, area 1000 with perim ~0 and the reverse, divided by 1000" \
        {corner {T C} {pA per area unit} {pA per perim unit}} $rows
}

proc report_element {build} {
    set elements [dict create]
    foreach corner $::corners {
        dict set elements $corner [read_table [file join $build $corner element.txt]]
    }
    set rows {}
    foreach corner $::corners {
        set data [dict get $elements $corner]
        set temperature [dict get $data temperature]
        foreach {unit name} {separate wide shared shared} {
            foreach t {-40.0 27.0 125.0} {
                set voltage [pick [column $data v-sweep] $temperature $t]
                set current [pick [column $data $name] $temperature $t]
                set cells {}
                foreach target {0.01e-6 0.03e-6 0.11e-6 0.33e-6 1e-6} {
                    lassign [slope_at $voltage $current $target] terminal decade
                    lappend cells [format %.1f [expr {$terminal * 1e3}]] [format %.1f [expr {$decade * 1e3}]]
                }
                lappend rows [list $corner $unit [format %g $t] {*}$cells]
            }
        }
    }
    table "units of w 20 l 1, terminal voltage (mV) and slope (mV/dec) at 0.01, 0.03, 0.11, 0.33 and 1 uA" \
        {corner unit {T C} {V 0.01} {S 0.01} {V 0.03} {S 0.03} {V 0.11} {S 0.11} {V 0.33} {S 0.33} {V 1} {S 1}} $rows

    # slope against the subthreshold factor
    set rows {}
    foreach corner $::corners {
        set data [dict get $elements $corner]
        set temperature [dict get $data temperature]
        lassign [slope_at [pick [column $data v-sweep] $temperature 27.0] \
            [pick [column $data wide] $temperature 27.0] $::unit_current] - simulated
        set op [read_op [file join $build $corner slope.txt]]
        dict with op {}
        set vt [thermal 27.0]
        set factor [expr {$id / ($gm * $vt)}]
        set body [expr {$gmbs / $gm}]
        set effective [expr {$factor / (1 + $body)}]
        lappend rows [list $corner [format %.2f [expr {$v * 1e3}]] [format %.2f [expr {$id * 1e9}]] \
            [format %.3f [expr {$ibs * 1e9}]] [format %.4f [expr {$gm * 1e6}]] \
            [format %.4f [expr {$gmbs * 1e6}]] [format %.2f [expr {$gds * 1e9}]] \
            [format %.4f $factor] [format %.4f $body] [format %.4f $effective] \
            [format %.2f [expr {log(10) * $vt * $effective * 1e3}]] \
            [format %.2f [expr {$simulated * 1e3}]] \
            [format %.2f [expr {log(10) * $vt * $factor * 1e3}]]]
    }
    table "separate unit, slope at 0.11 uA and 27 C: n = Id / (gm Vt), body = gmbs / gm, hand = ln10 Vt n / (1 + body)" \
        {corner {V mV} {id nA} {ibs nA} {gm uS} {gmbs uS} {gds nS} n body {n eff} \
        {hand mV/dec} {sim mV/dec} {n Vt ln10}} $rows

    # difference voltage
    set names {w20 20 w10 10 s20 {2 x 10}}
    set rows {}
    foreach corner $::corners {
        set data [read_table [file join $build $corner difference.txt] [llength $::temperatures]]
        set temperature [dict get $data temperature]
        set order [lsort -real -indices $temperature]
        set sorted [lmap k $order {lindex $temperature $k}]
        foreach name [dict keys $data] {
            if {![string match *_n1) $name]} continue
            set stem [string range $name 2 end-4]
            lassign [split $stem _] width current
            if {$corner ne "tt" && $stem ni {w20_0p11 s20_0p11}} continue
            foreach n {6 8 12} {
                set delta [lmap a [dict get $data $name] b [column $data v(${stem}_n$n)] {expr {$a - $b}}]
                set ordered [lmap k $order {lindex $delta $k}]
                lassign [line_fit $sorted $ordered] slope intercept
                set residual [lmap t $sorted d $ordered {expr {$d - ($slope * $t + $intercept)}}]
                set span [expr {[tcl::mathfunc::max {*}$residual] - [tcl::mathfunc::min {*}$residual]}]
                set ideal [expr {[thermal 27.0] * log($n)}]
                lappend rows [list $corner [dict get $names $width] [string map {p .} $current] $n \
                    [format %.2f [expr {[at $delta $temperature -40.0] * 1e3}]] \
                    [format %.2f [expr {[at $delta $temperature 27.0] * 1e3}]] \
                    [format %.2f [expr {[at $delta $temperature 125.0] * 1e3}]] \
                    [format %.2f [expr {$ideal * 1e3}]] [format %.1f [expr {$slope * 1e6}]] \
                    [format %.3f [expr {$span * 1e3}]]]
            }
        }
    }
    table "difference voltage D1 - D2 at equal element current (mV), slope of a line fit, and its residual span" \
        {corner w {uA per D1 unit} N {-40 C} {27 C} {125 C} {kT/q ln N} uV/K {residual mV}} $rows
}

proc report_search {build} {
    set rows {}
    foreach unit [dict keys $::units] {
        set results [search_results $build $unit]
        foreach r0_units $::search {
            set mine [lsort -real -index 2 [lsearch -all -inline -index 0 -exact $results $r0_units]]
            foreach result [lsort -integer -index 1 [lrange $mine 0 2]] {
                lassign $result r0 r1 tc current vref
                lappend rows [list $unit $r0 $r1 [format %.4f [expr {double($r1) / $r0}]] \
                    [format %.3f [expr {$r0 * $::unit_ohm / 1e6}]] [format %.3f [expr {$r1 * $::unit_ohm / 1e6}]] \
                    [format %.1f $tc] [format %.4f [expr {$current * 1e6}]] [format %.4f $vref]]
            }
        }
    }
    table "tt core, D1 of $::d1_units and D2 of [expr {$::d1_units * $::ratio}], R3 of $::r3_units units at $::output_mirror times the branch current, three best R1 per R0" \
        {unit {R0 units} {R1 units} R1/R0 {R0 MOhm} {R1 MOhm} {box ppm/C} {branch uA at 27} {VREF V at 27}} $rows
    foreach unit [dict keys $::units] {
        set results [search_results $build $unit]
        foreach {what pair} [list best [best $results] chosen [chosen_pair $results]] {
            lassign $pair r0 r1
            set tc [lindex [lsearch -inline -exact -index 1 [lsearch -all -inline -index 0 -exact $results $r0] $r1] 2]
            puts [format "%s unit, %s: r0 = %d units, r1 = r2 = %d units, %.1f ppm/C" $unit $what $r0 $r1 $tc]
        }
    }
    puts ""
}

proc report_source {build} {
    set cores [source_cores $build]
    set count [llength $::temperatures]
    set sources [dict create]
    foreach corner $::corners {
        set data [read_table [file join $build $corner source.txt] $count]
        foreach {prefix setting} $cores {
            check_core $data $prefix "at $corner"
            foreach element {d1 d2} {
                foreach current [concat [column $data i(v${prefix}_${element}s)] \
                        [column $data i(v${prefix}_${element}b)]] {
                    if {$current <= 0} {
                        fail "[dict get $data path]: $element of $prefix carries no forward current"
                    }
                }
            }
        }
        dict set sources $corner $data
    }

    set data [dict get $sources tt]
    set temperature [dict get $data temperature]
    set rows {}
    foreach unit [dict keys $::units] {
        foreach t {-40.0 27.0 75.0 125.0} {
            set cells {}
            foreach element {d1 d2} node {x d} {
                set voltage [at [column $data v(${unit}_$node)] $temperature $t]
                set total [at [column $data i(v${unit}_${element}s)] $temperature $t]
                set junction [at [column $data i(v${unit}_${element}b)] $temperature $t]
                lappend cells [format %.1f [expr {$voltage * 1e3}]] [format %.4f [expr {$total * 1e6}]] \
                    [format %.4g [expr {$junction * 1e9}]] [format %.3g [expr {$junction / $total * 100}]]
            }
            lappend rows [list $unit [format %g $t] {*}$cells]
        }
    }
    table "source junction of the elements in the chosen tt core of each unit, from the body-terminal current" \
        {unit {T C} {D1 mV} {D1 uA} {D1 junction nA} {D1 %} {D2 mV} {D2 uA} {D2 junction nA} {D2 %}} $rows

    report_hand $build $data

    set rows {}
    foreach {prefix setting} $cores {
        lassign $setting unit r0 r1
        foreach corner $::corners {
            set data [dict get $sources $corner]
            set temperature [dict get $data temperature]
            set vref [column $data v(${prefix}_out)]
            set current [scaled [column $data v(${prefix}_vg)] 1e-6]
            set shares {}
            foreach element {d1 d2} {
                set total [at [column $data i(v${prefix}_${element}s)] $temperature 125.0]
                set junction [at [column $data i(v${prefix}_${element}b)] $temperature 125.0]
                lappend shares [format %.1f [expr {$junction / $total * 100}]]
            }
            lappend rows [list $unit $r0 $r1 [format %.4f [expr {double($r1) / $r0}]] $corner \
                [format %.1f [box $vref $temperature]] [format %.4f [at $vref $temperature 27.0]] \
                [format %.4f [expr {[at $current $temperature 27.0] * 1e6}]] {*}$shares]
        }
    }
    table "cores of both units at the process corners, with the junction share at 125 C" \
        {unit {R0 units} {R1 units} R1/R0 corner {box ppm/C} {VREF V at 27} {branch uA at 27} \
        {D1 % at 125} {D2 % at 125}} $rows
}

proc report_hand {build data} {
    set t 125.0
    set temperature [dict get $data temperature]
    set widths {}
    dict for {unit setting} $::units {
        lappend widths [expr {[dict get $setting fingers] * [dict get $setting w]}] [dict get $setting w]
    }
    set model [kit_model $::gate_length [lsort -real -unique $widths]]
    set parameters [dict get $model parameters]
    foreach key {lmin lmax wmin wmax version jss jsws jswgs njs xtis tnom permod dwj} {
        set $key [dict get $parameters $key]
    }
    puts "source junction at 125 C, hand calculation from the kit's model of nfet_01v8"
    puts [format "  bin %s (l %g to %g um, w %g to %g um, bsim4 version %g) for l = %g and w = %s um" \
        [dict get $model name] [expr {$lmin * 1e6}] [expr {$lmax * 1e6}] [expr {$wmin * 1e6}] \
        [expr {$wmax * 1e6}] $version $::gate_length [join [lsort -real -unique $widths] " and "]]
    puts [format "  jss = %g A/m2, jsws = %g A/m, jswgs = %g A/m, njs = %g, xtis = %g, tnom = %g C, permod = %g, dwj = %g" \
        $jss $jsws $jswgs $njs $xtis $tnom $permod $dwj]
    set nominal [expr {$tnom + $::kelvin}]
    set hot [expr {$t + $::kelvin}]
    set vt0 [expr {$::bsim4_boltzmann_over_q * $nominal}]
    set vt [expr {$::bsim4_boltzmann_over_q * $hot}]
    set gap0 [band_gap $nominal]
    set gap [band_gap $hot]
    puts [format "  Eg = 1.16 - 7.02e-4 T^2 / (T + 1108) = %.5f eV at %.2f K and %.5f eV at %.2f K" \
        $gap0 $nominal $gap $hot]
    puts [format "  Vt = %.4f mV at %.2f K and %.4f mV at %.2f K" [expr {$vt0 * 1e3}] $nominal \
        [expr {$vt * 1e3}] $hot]
    set exponent [expr {$gap0 / $vt0 - $gap / $vt + $xtis * log($hot / $nominal)}]
    set factor [expr {exp($exponent / $njs)}]
    puts [format "  factor = exp((Eg0 / Vt0 - Eg / Vt + xtis ln(T / Tnom)) / njs) = exp((%.4f - %.4f + %.4f) / %g) = %.2f" \
        [expr {$gap0 / $vt0}] [expr {$gap / $vt}] [expr {$xtis * log($hot / $nominal)}] $njs $factor]

    set saturation [dict create]
    set wrong [dict create]
    foreach unit [dict keys $::units] {
        set fingers [unit_get $unit fingers]
        set edge [expr {[unit_get $unit w] - 2 * $dwj * 1e6}]
        set junction [unit_junctions $unit]
        dict with junction {}
        set perimeter [expr {$permod ? $ps - $fingers * $edge : $ps}]
        set nominal_current [expr {$as * 1e-12 * $jss + $perimeter * 1e-6 * $jsws + $fingers * $edge * 1e-6 * $jswgs}]
        dict set saturation $unit [expr {$nominal_current * $factor}]
        dict set wrong $unit [expr {($as * 1e-12 * $jss + $ps * 1e-6 * $jsws) * $factor}]
        puts [format "  %s unit: Aseff = as = %.2f um2, Pseff = ps - nf weffcj = %.2f - %d x %.2f = %.2f um, gate edge %d x %.2f um" \
            $unit $as $ps $fingers $edge $perimeter $fingers $edge]
        puts [format "    Is = (%.2f x %.4g + %.2f x %.4g + %.2f x %.4g) x %.2f = %.4g x %.2f = %.4g A per unit" \
            $as [expr {$jss * 1e-12}] $perimeter [expr {$jsws * 1e-6}] [expr {$fingers * $edge}] \
            [expr {$jswgs * 1e-6}] $factor $nominal_current $factor [dict get $saturation $unit]]
    }
    puts [format "  I = m Is (exp(V / (njs Vt)) - 1), njs Vt = %.4f mV, V and the element current from the core\n" \
        [expr {$njs * $vt * 1e3}]]

    set rows {}
    foreach unit [dict keys $::units] {
        foreach element {d1 d2} node {x d} units [list $::d1_units [expr {$::d1_units * $::ratio}]] {
            set voltage [at [column $data v(${unit}_$node)] $temperature $t]
            set total [at [column $data i(v${unit}_${element}s)] $temperature $t]
            set simulated [at [column $data i(v${unit}_${element}b)] $temperature $t]
            set growth [expr {exp($voltage / ($njs * $vt)) - 1}]
            set hand [expr {$units * [dict get $saturation $unit] * $growth}]
            set other [expr {$units * [dict get $wrong $unit] * $growth}]
            lappend rows [list $unit [string toupper $element] $units [format %.2f [expr {$voltage * 1e3}]] \
                [format %.2f $growth] [format %.4g [expr {$hand * 1e9}]] [format %.4g [expr {$simulated * 1e9}]] \
                [format %.4f [expr {$hand / $simulated}]] [format %.4f [expr {$total * 1e6}]] \
                [format %.2f [expr {$hand / $total * 100}]] [format %.2f [expr {$simulated / $total * 100}]] \
                [format %.2f [expr {$other / $total * 100}]]]
        }
    }
    table "source junction at 125 C, hand against simulation at tt (permod 0 counts the gate edge in ps)" \
        {unit element units {V mV} {exp - 1} {hand nA} {sim nA} hand/sim {element uA} {hand %} {sim %} \
        {permod 0 %}} $rows
}

proc report_wells {build footprints} {
    lassign [chosen $build shared] r0_units r1_units
    set footprint [size [dict get $footprints shared bbox]]
    set plans [node_wells $footprint]
    set rows {}
    dict for {plan nodes} $plans {
        dict for {node wells} $nodes {
            lassign [area_perimeter $wells] area perimeter
            set sizes [join [lmap size $wells {format "%.2f x %.2f" {*}$size}] ", "]
            lappend rows [list $plan $node $sizes [format %.1f $area] [format %.2f $perimeter]]
        }
    }
    table [format "deep n-wells per node, shared unit footprint %.2f x %.2f um" {*}$footprint] \
        {plan node {wells (um)} {area um2} {perimeter um}} $rows
    set slot [well $::well_positions $footprint]
    set stacked [well $::well_positions $footprint 2]
    foreach {plan size} [list row $slot stacked $stacked] {
        puts [format "%s plan, array of four wells: %.2f um by %.2f um" $plan \
            [expr {4 * [lindex $size 0] + 3 * $::dnwell_spacing}] [lindex $size 1]]
    }
    puts ""

    set rows {}
    foreach corner $::corners {
        set data [read_table [file join $build $corner wells.txt] [llength $::temperatures]]
        set temperature [dict get $data temperature]
        check_core $data plain "at $corner"
        set plain [column $data v(plain_out)]
        foreach plan [dict keys $plans] {
            set current [check_core $data $plan "at $corner"]
            set leak [dict create]
            foreach node {x d2} {
                dict set leak $node [expr {-[at [column $data @d.x${plan}_leak_$node.d$::diode\[id\]] \
                    $temperature 125.0]}]
            }
            set vref [column $data v(${plan}_out)]
            dict with leak {}
            lappend rows [list $corner $plan [format %.3f [expr {$x * 1e9}]] [format %.3f [expr {$d2 * 1e9}]] \
                [format %+.3f [expr {($d2 - $x) * 1e9}]] [format %.3f [expr {$d2 / $x}]] \
                [format %.4f [expr {[at $current $temperature 125.0] * 1e6}]] \
                [format %+.3f [expr {([at $vref $temperature 125.0] - [at $plain $temperature 125.0]) * 1e3}]] \
                [format %.1f [box $plain $temperature]] [format %.1f [box $vref $temperature]]]
        }
    }
    table "ps2dn leakage at 125 C (nA) and its effect on the shared-unit core with r0 $r0_units and r1 $r1_units units" \
        {corner plan {X nA} {D2 nA} {D2 - X nA} {D2 / X} {branch uA} {VREF shift mV} {box without} {box with}} $rows
}

proc report {build} {
    set footprints [report_units $build]
    report_ps2dn $build
    report_element $build
    report_search $build
    report_source $build
    report_wells $build $footprints
}

lassign $argv command first second
if {[llength $argv] == 3 && $command eq "search" && [dict exists $units $first]
        && [string is integer -strict $second]} {
    puts -nonewline [search_deck $first $second]
} elseif {[llength $argv] == 2 && $command eq "wells"} {
    puts -nonewline [wells_deck $first]
} elseif {[llength $argv] == 2 && $command eq "source"} {
    puts -nonewline [source_deck $first]
} elseif {[llength $argv] == 2 && $command eq "report"} {
    report $first
} else {
    fail "usage: study.tcl search separate|shared R0_UNITS | wells BUILD | source BUILD | report BUILD"
}
