source [file join [file dirname [file normalize [info script]]] .. tables.tcl]

set temperatures {}
for {set t -40} {$t <= 125} {incr t 5} {
    lappend temperatures [expr {double($t)}]
}
lappend temperatures 27.0
set corners {tt ss ff}
set kelvin 273.15
set boltzmann_over_q 8.617333e-5

# element and core
set d1_units 3
set ratio 8
set unit_current 0.11e-6
set output_mirror 6
set r3_units 7
set search {8 9 10 11 12 13}
set unit_ohm 19.0e3

# the best pair of the search (13 and 55 units) reads 1.1 ppm/C less at tt
# and carries 26 % less current
set chosen_r0_units 10
set chosen_r1_units 41

# sky130 rules and library spacings for the well plan (um)
set diffusion_spacing 0.27
set tap_gap 0.5
set tap_width 0.6
set tap_to_nwell 0.13
set nwell_inside_dnwell 1.03
set nwell_outside_dnwell 0.4
set dnwell_spacing 6.3

set unit_device "sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58"
set resistor "sky130_fd_pr__res_high_po_0p69 l=39.3 mult=1"
set diode sky130_fd_pr__model__parasitic__diode_ps2dn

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
    return $table
}

proc column {table name path} {
    if {![dict exists $table $name]} {
        fail "$path has no column $name"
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

proc box {values temperature} {
    set at27 [at $values $temperature 27.0]
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$span / ($at27 * 165.0) * 1e6}]
}

# well plan

proc unit_footprint {path} {
    set boxes [dict create]
    foreach line [split [string trim [slurp $path]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        dict set boxes [lindex $fields 0] [lmap value [lrange $fields 1 end] {number $value $path}]
    }
    if {[lsort [dict keys $boxes]] ne {bbox metal1 ndiff poly}} {
        fail "$path: not a unit footprint"
    }
    dict for {name values} $boxes {
        if {[llength $values] != 4} {
            fail "$path: not a unit footprint"
        }
    }
    lassign [dict get $boxes bbox] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc well {units footprint} {
    lassign $footprint width height
    set row [expr {$units * $width + ($units - 1) * $::diffusion_spacing}]
    set margin [expr {$::tap_gap + $::tap_width + $::tap_to_nwell + $::nwell_inside_dnwell}]
    return [list [expr {$row + 2 * $margin}] [expr {$height + 2 * $margin}]]
}

proc node_wells {footprint} {
    set slot [well [expr {$::ratio * $::d1_units / 2}] $footprint]
    set smaller [well 8 $footprint]
    return [dict create \
        equal [dict create x [list $slot $slot] d2 [list $slot $slot]] \
        unequal [dict create x [list [well $::d1_units $footprint]] d2 [list $slot $slot]] \
        smaller [dict create x [list $smaller $smaller] d2 [list $slot $slot]]]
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

proc core {prefix r0_units r1_units {diodes {}}} {
    foreach node {x y d vg out} {
        set $node ${prefix}_$node
    }
    set d2_units [expr {$::d1_units * $::ratio}]
    # the mirrors only source current, and the start-up source removes the
    # zero-current solution and gives below 1e-21 A at the operating point
    set lines [list "* core $prefix: r0 of $r0_units units, r1 and r2 of $r1_units" \
        "e$prefix $vg 0 $x $y 1e6" \
        "b${prefix}_1 0 $x i=1u*positive(v($vg))" \
        "b${prefix}_2 0 $y i=1u*positive(v($vg))" \
        "b${prefix}_4 0 $out i=${::output_mirror}u*positive(v($vg))" \
        "b${prefix}_start 0 $x i=1u*exp(-positive(v($vg))/0.02)" \
        "x${prefix}_d1 $x $x 0 $x $::unit_device mult=$::d1_units m=$::d1_units" \
        "x${prefix}_d2 $d $d 0 $d $::unit_device mult=$d2_units m=$d2_units"]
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

proc deck {title cores output {extra {}}} {
    # the default reltol of 1e-3 moves VREF at 125 C by up to 0.3 mV
    set lines [list $title ".include models.spice" \
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15" \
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

proc search_deck {r0_units} {
    set low [expr {int(floor(3.6 * $r0_units))}]
    set high [expr {int(ceil(4.6 * $r0_units))}]
    set cores {}
    for {set r1 $low} {$r1 <= $high} {incr r1} {
        lappend cores c$r1 [core c$r1 $r0_units $r1]
    }
    return [deck "ideal-amplifier cores with r0 of $r0_units units" $cores search.txt]
}

proc wells_deck {r0_units r1_units footprint} {
    set cores [list plain [core plain $r0_units $r1_units]]
    set extra {}
    dict for {plan nodes} [node_wells $footprint] {
        set diodes [dict map {node wells} $nodes {area_perimeter $wells}]
        lappend cores $plan [core $plan $r0_units $r1_units $diodes]
        foreach node [dict keys $nodes] {
            lappend extra "@d.x${plan}_leak_$node.d$::diode\[id\]"
        }
    }
    return [deck "cores with r0 of $r0_units and r1 of $r1_units units, with and without ps2dn" \
        $cores wells.txt $extra]
}

# results

proc search_results {build} {
    set results {}
    foreach r0_units $::search {
        set path [file join $build tt search_$r0_units search.txt]
        set data [read_table $path [llength $::temperatures]]
        set temperature [dict get $data temperature]
        set prefixes {}
        foreach name [dict keys $data] {
            if {[string match v(c* $name]} {
                lappend prefixes [lindex [split [string range $name 2 end] _] 0]
            }
        }
        foreach prefix [lsort -unique $prefixes] {
            set vref [column $data v(${prefix}_out) $path]
            set current [lmap v [column $data v(${prefix}_vg) $path] {expr {$v * 1e-6}}]
            set offset [lmap v [column $data v(${prefix}_x)-v(${prefix}_y) $path] {expr {abs($v)}}]
            if {[tcl::mathfunc::min {*}$current] < 0.1e-6 || [tcl::mathfunc::max {*}$offset] > 1e-4} {
                fail "core $prefix with r0 of $r0_units units left its operating point"
            }
            lappend results [list $r0_units [string range $prefix 1 end] [box $vref $temperature] \
                [at $current $temperature 27.0] [at $vref $temperature 27.0]]
        }
    }
    return $results
}

proc best {results} {
    return [lrange [lindex [lsort -real -index 2 $results] 0] 0 1]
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

proc report {build} {
    set footprint [unit_footprint [file join $build unit.txt]]
    set count [llength $::temperatures]

    # ps2dn
    set rows {}
    foreach corner $::corners {
        set path [file join $build $corner junction.txt]
        set data [read_table $path $count]
        set temperature [dict get $data temperature]
        foreach t {-40.0 27.0 85.0 125.0} {
            lappend rows [list $corner [format %g $t] \
                [format %.4g [expr {[at [column $data per_area $path] $temperature $t] * 1e12}]] \
                [format %.4g [expr {[at [column $data per_perim $path] $temperature $t] * 1e12}]]]
        }
    }
    table "ps2dn leakage at 0.4 V reverse, area 1000 with perim ~0 and the reverse, divided by 1000" \
        {corner {T C} {pA per area unit} {pA per perim unit}} $rows

    # element i-v
    set elements [dict create]
    foreach corner $::corners {
        set path [file join $build $corner element.txt]
        dict set elements $corner [read_table $path]
        column [dict get $elements $corner] v-sweep $path
        column [dict get $elements $corner] wide $path
    }
    set rows {}
    foreach corner $::corners {
        set data [dict get $elements $corner]
        set temperature [dict get $data temperature]
        foreach t {-40.0 27.0 125.0} {
            set voltage [pick [dict get $data v-sweep] $temperature $t]
            set current [pick [dict get $data wide] $temperature $t]
            set cells {}
            foreach target {0.01e-6 0.03e-6 0.11e-6 0.33e-6 1e-6} {
                lassign [slope_at $voltage $current $target] terminal decade
                lappend cells [format %.1f [expr {$terminal * 1e3}]] [format %.1f [expr {$decade * 1e3}]]
            }
            lappend rows [list $corner [format %g $t] {*}$cells]
        }
    }
    table "unit w 20 l 1, terminal voltage (mV) and slope (mV/dec) at 0.01, 0.03, 0.11, 0.33 and 1 uA" \
        {corner {T C} {V 0.01} {S 0.01} {V 0.03} {S 0.03} {V 0.11} {S 0.11} {V 0.33} {S 0.33} {V 1} {S 1}} $rows

    # slope against the subthreshold factor
    set rows {}
    foreach corner $::corners {
        set data [dict get $elements $corner]
        set temperature [dict get $data temperature]
        lassign [slope_at [pick [dict get $data v-sweep] $temperature 27.0] \
            [pick [dict get $data wide] $temperature 27.0] $::unit_current] - simulated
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
    table "slope at 0.11 uA and 27 C: n = Id / (gm Vt), body = gmbs / gm, hand = ln10 Vt n / (1 + body)" \
        {corner {V mV} {id nA} {ibs nA} {gm uS} {gmbs uS} {gds nS} n body {n eff} \
        {hand mV/dec} {sim mV/dec} {n Vt ln10}} $rows

    # difference voltage
    set rows {}
    foreach corner $::corners {
        set path [file join $build $corner difference.txt]
        set data [read_table $path $count]
        set temperature [dict get $data temperature]
        set order [lsort -real -indices $temperature]
        set sorted [lmap k $order {lindex $temperature $k}]
        foreach name [dict keys $data] {
            if {![string match *_n1) $name]} continue
            set stem [string range $name 2 end-4]
            lassign [split $stem _] width current
            if {$corner ne "tt" && "$width $current" ne "w20 0p11"} continue
            foreach n {6 8 12} {
                set delta [lmap a [dict get $data $name] b [column $data v(${stem}_n$n) $path] {
                    expr {$a - $b}
                }]
                set ordered [lmap k $order {lindex $delta $k}]
                lassign [line_fit $sorted $ordered] slope intercept
                set residual [lmap t $sorted d $ordered {expr {$d - ($slope * $t + $intercept)}}]
                set span [expr {[tcl::mathfunc::max {*}$residual] - [tcl::mathfunc::min {*}$residual]}]
                set ideal [expr {[thermal 27.0] * log($n)}]
                lappend rows [list $corner [string range $width 1 end] [string map {p .} $current] $n \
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

    # ideal-amplifier core
    set results [search_results $build]
    set rows {}
    foreach r0_units $::search {
        set mine [lsort -real -index 2 [lsearch -all -inline -index 0 -exact $results $r0_units]]
        foreach result [lsort -integer -index 1 [lrange $mine 0 2]] {
            lassign $result r0 r1 tc current vref
            lappend rows [list $r0 $r1 [format %.4f [expr {double($r1) / $r0}]] \
                [format %.3f [expr {$r0 * $::unit_ohm / 1e6}]] [format %.3f [expr {$r1 * $::unit_ohm / 1e6}]] \
                [format %.1f $tc] [format %.4f [expr {$current * 1e6}]] [format %.4f $vref]]
        }
    }
    table "tt core, D1 of $::d1_units and D2 of [expr {$::d1_units * $::ratio}], R3 of $::r3_units units at $::output_mirror times the branch current, three best R1 per R0" \
        {{R0 units} {R1 units} R1/R0 {R0 MOhm} {R1 MOhm} {box ppm/C} {branch uA at 27} {VREF V at 27}} $rows
    lassign [best $results] r0_best r1_best
    puts "best: r0 = $r0_best units, r1 = r2 = $r1_best units"
    puts "chosen: r0 = $::chosen_r0_units units, r1 = r2 = $::chosen_r1_units units\n"

    # well plan and leakage
    set rows {}
    set plans [node_wells $footprint]
    dict for {plan nodes} $plans {
        dict for {node wells} $nodes {
            lassign [area_perimeter $wells] area perimeter
            set sizes [join [lmap size $wells {format "%.2f x %.2f" {*}$size}] ", "]
            lappend rows [list $plan $node $sizes [format %.1f $area] [format %.2f $perimeter]]
        }
    }
    table [format "deep n-wells per node, unit footprint %.2f x %.2f um" {*}$footprint] \
        {plan node {wells (um)} {area um2} {perimeter um}} $rows

    set rows {}
    foreach corner $::corners {
        set path [file join $build $corner wells.txt]
        set data [read_table $path $count]
        set temperature [dict get $data temperature]
        set plain [column $data v(plain_out) $path]
        foreach plan [dict keys $plans] {
            set leak [dict create]
            foreach node {x d2} {
                dict set leak $node [expr {-[at [column $data @d.x${plan}_leak_$node.d$::diode\[id\] $path] \
                    $temperature 125.0]}]
            }
            set vref [column $data v(${plan}_out) $path]
            set current [lmap v [column $data v(${plan}_vg) $path] {expr {$v * 1e-6}}]
            dict with leak {}
            lappend rows [list $corner $plan [format %.3f [expr {$x * 1e9}]] [format %.3f [expr {$d2 * 1e9}]] \
                [format %+.3f [expr {($d2 - $x) * 1e9}]] [format %.3f [expr {$d2 / $x}]] \
                [format %.4f [expr {[at $current $temperature 125.0] * 1e6}]] \
                [format %+.3f [expr {([at $vref $temperature 125.0] - [at $plain $temperature 125.0]) * 1e3}]] \
                [format %.1f [box $plain $temperature]] [format %.1f [box $vref $temperature]]]
        }
    }
    table "ps2dn leakage at 125 C (nA) and its effect on the core with r0 $::chosen_r0_units and r1 $::chosen_r1_units units" \
        {corner plan {X nA} {D2 nA} {D2 - X nA} {D2 / X} {branch uA} {VREF shift mV} {box without} {box with}} $rows
}

lassign $argv command argument
if {[llength $argv] == 2 && $command eq "search" && [string is integer -strict $argument]} {
    puts -nonewline [search_deck $argument]
} elseif {[llength $argv] == 2 && $command eq "wells"} {
    puts -nonewline [wells_deck $chosen_r0_units $chosen_r1_units [unit_footprint [file join $argument unit.txt]]]
} elseif {[llength $argv] == 2 && $command eq "report"} {
    report $argument
} else {
    fail "usage: study.tcl search R0_UNITS | wells BUILD | report BUILD"
}
