Bandgap reference
=================

The bandgap is a current-summing reference with DTMOS elements, after
*Radiation hard analog circuits for ALICE ITS upgrade*, section 2.1. It
gives VREF near 0.69 V and a copy of its branch current on IREF, and it runs
from 1.62 to 1.98 V and from -40 to 125 °C with the 1.8 V devices of
sky130A, high_po resistors and cap_mim_m3_1 only. The schematic is
``xschem/bandgap.sch``. There is no layout yet, so every figure below was
simulated on the schematic.

Operation
---------

Matched pfet_01v8_lvt current sources share the gate node ``vg``. M1 feeds
node X, where the element D1 (3 units) is in parallel with R1. M2 feeds
node Y, where the element D2 (24 units) in series with R0 is in parallel
with R2, which equals R1. The amplifier holds V(X) equal to V(Y), so the
current in R0 carries the difference of the two element voltages and the
current in R1 and R2 carries the element voltage. M4, three times M1,
copies the sum into R3, which gives VREF. IREF is a copy of one M2-sized
unit with its own source resistor.

Each element unit is an nfet_01v8 of two fingers of w = 10 um and
l = 1 um on either side of one shared source diffusion, with the two drains
outside. Gate, drains and p-well are tied to the element node and the
source is at VSS, in an isolated p-well inside a deep n-well. The deep n-well of each element, and
the n-well ring that contacts it, is tied to that element's own node. Its
junction to the substrate is carried in the schematic as the kit's ps2dn
diode (DW1 on X, DW2 on the D2 node), with the same area and perimeter on
both nodes, so that the two leakages cancel in the difference voltage.
Each unit carries the as, ad, ps and pd of the unit that the kit's Magic
generator draws with nf = 2, a shared source of 0.29 um by 10 um
(as = 2.9 um², ps = 20.58 um) and two outer drains (ad = 5.8 um²,
pd = 41.16 um). No diffusion is shared between units. X also carries the
21 dummy units that fill its wells to the size of D2's, with every
terminal on X.

Every current source has a high_po source resistor that drops about
0.26 V, which lowers the effective gm/Id of M1 and M2 to about 2.8 /V and
with it the effect of their threshold mismatch. M3 shares the gate and the
source node of M1, and with R1's source resistor of 16 units against 18 for
M2 the X branch carries 12.5 % more current than the Y branch at every
current. This offset share keeps X above Y at every current below the
operating point.

The amplifier is a folded cascode with a pfet_01v8_lvt input pair of
1,000 um² per side, driven from X and Y directly. The n-well of the pair is
tied to VDD, so that body effect lifts its common source at ff_hot, where
V(X) is near 0.25 V. The folding devices and the load mirror carry source
resistors, and the output is ``vg`` on the X side, so a rise of Y above X
raises ``vg``. The amplifier has its own bias, a high_po resistor of about
2.1 MOhm from VDD into a degenerated nfet diode. The cascode gate ``vbn2``
is a tap on that resistor about 0.2 V above the diode's gate.

The loop is compensated by CC (2 pF from ``vg`` to VDD), half the 4 pF of
the plan. The phase margin stays above 67 ° with 2 pF, and the smaller
capacitor shortens the settling of the loop after the kick.

Temperature coefficient
-----------------------

The source of each element unit is forward biased against its p-well by
the element voltage, so the source junction conducts beside the channel.
Its emission coefficient (njs = 1.29) is above the element's effective
slope factor (about 1.21), so its share grows with temperature and is
larger in the low-density D2. With one finger of w = 20 um and its own
source diffusion, the junction carried 30 % of D1's current and 35 % of
D2's at 125 °C, VREF fell by 6 mV from 75 to 125 °C, and the box
coefficient at tt was 52.9 ppm/°C. The shared source of the present unit
has half the area and almost none of the sidewall that conducts in the
kit's model, which cuts the saturation current to 0.29 of the old unit and
the share at 125 °C to 11 % in D1 and 13 % in D2 (*DTMOS element study*,
source junction). The extracted netlist must give each finger its share of
the shared source, because the model gives a finger with as = 0 and ps = 0
a fixed saturation current that does not follow temperature.

The best R1 / R0 falls between whole unit counts of R0, so R0 is 10 units
in series with R0T, a bank of parallel units. A bank of m units adds 1/m of
a unit to R0. With R1 = R2 of 38 to 41 units and a bank of 4 to 25 units,
or none, every R1 / R0 from 3.80 to 4.10 lies within 0.5 % of a reachable
point. Every core resistor uses the same unit, so the ratios hold over
temperature and at every resistor corner, and the bank adds body area to R0
rather than taking any from it. The table gives the trim points next to the
best at tt and 1.8 V (``make -C study/bandgap_review``, run 8, at commit
d7fe234).

.. list-table::
   :header-rows: 1

   * - R1 = R2
     - R0T bank
     - R1 / R0
     - Step
     - VREF at 27 °C
     - Box coefficient
   * - 39
     - 20
     - 3.8806
     -
     - 0.7040 V
     - 26.47 ppm/°C
   * - 39
     - 40
     - 3.8903
     - 0.25 %
     - 0.7048 V
     - 25.11 ppm/°C
   * - 39
     - none
     - 3.9000
     - 0.25 %
     - 0.7057 V
     - 23.81 ppm/°C
   * - 40
     - 4
     - 3.9024
     - 0.06 %
     - 0.6871 V
     - 25.20 ppm/°C
   * - 40
     - 5
     - 3.9216
     - 0.49 %
     - 0.6888 V
     - 24.60 ppm/°C
   * - 40
     - 6
     - 3.9344
     - 0.33 %
     - 0.6899 V
     - 28.16 ppm/°C
   * - 40
     - none
     - 4.0000
     - 1.67 %
     - 0.6955 V
     - 47.38 ppm/°C

The schematic takes R1 = R2 of 40 units and a bank of 5 units. R1 = R2 of
39 units with no bank reads 0.8 ppm/°C lower at tt, but it takes a unit of
body area from R1 and from R2 and leaves no bank for a later trim, so it
was not taken. The level of R1 moves the coefficient as well as the ratio
(3.900 and 3.902 read 23.81 and 25.20 ppm/°C), so a later trim is chosen by
simulating the neighbouring points of the grid rather than by the ratio
alone. The project holds the coefficient with a goal of
30 ppm/°C at tt in ``signoff/bandgap.toml``.

The coefficient at the other process corners is not a row of the
specification. At 1.8 V with nominal resistors and capacitors it reads as
follows (``make -C study/bandgap_review``, run 6, at commit 569dee3 for the
separate-source unit with R0 of 10 and R1 of 40 units, and at commit
d7fe234 for the schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Separate-source units
     - Shared-source units, trimmed
   * - tt
     - 52.89 ppm/°C
     - 24.60 ppm/°C
   * - ss
     - 61.52 ppm/°C
     - 31.20 ppm/°C
   * - ff
     - 48.05 ppm/°C
     - 25.12 ppm/°C
   * - sf
     - 45.67 ppm/°C
     - 26.12 ppm/°C
   * - fs
     - 71.69 ppm/°C
     - 31.77 ppm/°C

With D2 drawn as 12 of its 24 units, the planted fault of the PTAT ratio,
the box coefficient at tt reads 583 to 584 ppm/°C at 1.62, 1.8 and 1.98 V
(run 7 at the same commit), far over the specification's 60 ppm/°C.

Start-up
--------

The loop also has a stable state with no current. While the mirrors carry
little current, the sense device MS (a pfet_01v8_lvt on ``vg`` with no
source resistor) is weaker than the 0.5 uA sink MB4, node ``k`` is low, and
the kick device MK (an nfet_01v8 behind the inverter MKP, MKN) pulls ``vg``
down. MS has no source resistor, so it outruns the sink well before the
mirrors reach their operating current, and ``k`` then rises close to VDD,
which turns MK fully off. Removing MK from the schematic moves VREF by at
most 13 uV from -40 to 125 °C at tt (``make -C study/bandgap_review`` at
commit d7fe234). MK acts on ``vg`` only, and no current that follows VDD
reaches X or Y.

M3 adds 12.5 % of the M1 current into X, so that V(X) stays above V(Y) at
every current below the operating point and the loop can settle only at
the intended crossing. With the loop broken at ``vg`` the branch curves
cross once besides zero at every corner from -40 to 125 °C and in each of
30 mismatch samples, with V(X) - V(Y) at least 4.83 mV from 5 to 80 % of
the operating current (3.88 mV in the worst sample). After a supply ramp
of 1 us VREF settles within 1 % in 12.4 us at worst (ff_hot_low, 125 °C),
and on a ramp of 1 ms it has settled before VDD is valid. These are the two
ramps of the specification. While VDD rises, VREF sits below its operating
point in proportion to the supply slope, so on ramps of about 100 to 300 us
to 1.98 V it settles only as the ramp ends, and its start-up time from VDD
valid can exceed the specification's 20 us there, a failing case. The
benches, the planted faults and the supply ramp study are described in
*Start-up and crossing study*.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - also the substrate
   * - VREF
     - output
     - unbuffered, output resistance R3 (0.29 MOhm), for a 1 pF load with no
       DC current
   * - IREF
     - output
     - sources one M2-sized copy of the branch current into a load between
       VSS and VDD - 0.4 V

Devices
-------

Resistor units are high_po of w = 0.69 um and l = 39.3 um (19.0 kOhm at
27 °C) unless the table says otherwise. A count of units is a series chain.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Name
     - Device
     - Size
     - Function
   * - MD1, MD2
     - nfet_01v8
     - units of two fingers of w = 10 um, l = 1 um around a shared source,
       3 and 24 units
     - elements D1 on X and D2 on the D2 node
   * - MDX
     - nfet_01v8
     - 21 units of the same kind
     - dummies in D1's wells, every terminal on X
   * - DW1, DW2
     - ps2dn diode
     - 1212.69 um², 197.4 um each, the drawn wells of each node in
       ``prim_dtmos``
     - deep n-well to substrate on X and on the D2 node
   * - R0, R0T
     - high_po
     - 10 units in series with a bank of 5 units in parallel, 10.2 units
       or 0.194 MOhm
     - difference voltage to current, R0T sets the trim
   * - R1, R2
     - high_po
     - 40 units each, 0.76 MOhm
     - element voltage to current
   * - R3
     - high_po
     - 15 units, 0.29 MOhm, 407 um² of body
     - output resistor
   * - M1, M2
     - pfet_01v8_lvt
     - w = 12 um, l = 10 um, 2 units each
     - branch current sources
   * - M3
     - pfet_01v8_lvt
     - w = 3 um, l = 10 um
     - offset share into X, on M1's source node
   * - M4, MI
     - pfet_01v8_lvt
     - w = 12 um, l = 10 um, 6 and 2 units
     - output branch and IREF
   * - RS1, RS2, RS4, RSI
     - high_po
     - 16, 18, 6 and 18 units
     - source resistors of M1 with M3, M2, M4 and MI
   * - CC
     - cap_mim_m3_1
     - 4 units of 15.66 um, 2 pF
     - compensation on ``vg``
   * - MPX, MPY
     - pfet_01v8_lvt
     - w = 25 um, l = 5 um, 8 units each
     - input pair, n-well on VDD
   * - MT
     - pfet_01v8
     - w = 5 um, l = 5 um, 2 units
     - tail, about 1 uA
   * - MFX, MFY
     - nfet_01v8
     - w = 10 um, l = 10 um, 2 units each, source resistors of 10 units
     - folding devices, about 1 uA each
   * - MCX, MCY
     - nfet_01v8
     - w = 10 um, l = 10 um
     - cascodes, gates on ``vbn2``
   * - MLX, MLY
     - pfet_01v8_lvt
     - w = 10 um, l = 10 um, source resistors of 21 units
     - load mirror, output on ``vg``
   * - RB, RV
     - high_po, w = 0.35 um
     - 46 and 11 units of l = 39.3 um
     - bias resistor, ``vbn2`` between them
   * - MB1, MB2, MB4
     - nfet_01v8
     - w = 10 um, l = 10 um, source resistors of 10 units of w = 0.35 um
     - bias diode, tail bias and kick sink, 0.5 uA each
   * - MPB1
     - pfet_01v8
     - w = 5 um, l = 5 um
     - tail bias diode
   * - MS
     - pfet_01v8_lvt
     - w = 3 um, l = 10 um
     - kick sense
   * - MKP, MKN
     - pfet_01v8, nfet_01v8
     - w = 0.42 um, l = 1 um
     - kick inverter
   * - MK
     - nfet_01v8
     - w = 1 um, l = 20 um
     - kick device
   * - MDM, MPD, RD
     - dummies
     - 4 mirror units, 4 pair units, 2 resistor units
     - array ends, every terminal on VDD or VSS

Results
-------

The rows of the specification were run with ``signoff run
signoff/bandgap.toml`` at commit 6782d74, which holds the schematic to each
row at every corner of the locked limits (``ROW/schematic``). The start-up,
crossing and separation rows were run the same way at commit d32b5e2,
on the same schematic. The other
figures come from ``signoff sim signoff/bandgap.toml BENCH`` at the same
commit, over the five corners and, where the row asks for it, at -40, 27 and
125 °C. The worst case is the one nearest its limit, or the extreme where a
figure has no limit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 30 12 14

   * - Figure
     - tt, 27 °C
     - Worst, where
     - Limit
     - Bench
   * - box coefficient
     - 24.60 ppm/°C
     - 24.78 ppm/°C at 1.98 V
     - 60 ppm/°C, goal 30 ppm/°C
     - tempco, tt only
   * - line sensitivity
     - 0.81 mV/V
     - 1.34 mV/V, ff_hot, 125 °C
     - 5 mV/V
     - line
   * - supply current
     - 8.12 uA
     - 10.48 uA, ss_cold_high, -40 °C
     - 30 uA
     - supply
   * - VREF sigma / mean
     - 0.63 %
     - 30 samples at tt
     - 1 %
     - dc
   * - phase margin
     - 72.2 °
     - 67.7 °, ss_cold_high
     - 45 °
     - loop
   * - start-up time
     - 6.33 us (1 us ramp)
     - 12.42 us, ff_hot_low, 125 °C, 1 us ramp; 0 on every 1 ms ramp
     - 20 us
     - startup
   * - crossings besides zero
     - 1
     - 1 at every corner and temperature, and in each of 30 samples
     - exactly 1
     - crossing
   * - least V(X) - V(Y) from 5 to 80 % of the operating current
     - 4.95 mV (least over temperature)
     - 4.83 mV, ss_cold, -25 °C; 3.88 mV over the 30 samples
     - goal 1.75 mV
     - crossing
   * - VREF
     - 0.689 V
     - 0.664 V (ff_hot_low, 125 °C) to 0.712 V (ss_cold_high, 125 °C)
     -
     - line
   * - IREF into 0.6 V
     - 0.81 uA
     - 0.797 to 0.818 uA over the 30 samples at tt
     -
     - dc
   * - loop crossover, DC loop gain
     - 75 kHz, 58.0 dB
     - 44 to 125 kHz, 52.0 dB at ff_hot
     -
     - loop
   * - V(X) - V(Y)
     - 24 uV
     - 53 uV, ss_cold, -40 °C
     -
     - supply
   * - change of V(X) - V(Y) from 1.62 to 1.98 V
     - -37 uV
     - -61 uV, ff_hot, 125 °C
     -
     - supply
   * - ``vg``
     - 0.887 V
     - 0.515 V (ss_cold, -40 °C) to 1.302 V (ff_hot, 125 °C)
     -
     - supply
   * - vds - vdsat, tail, pair, folding devices
     - 0.79, 0.51, 0.087 V
     - 0.44 V (ss_cold, -40 °C), 0.17 V (ff_hot, 125 °C), 0.057 V (ss_cold,
       125 °C)
     -
     - supply
   * - vds - vdsat, cascodes and output stage, M4
     - 0.48, 0.72 V
     - 0.19 V (ss_cold, -40 °C), 0.52 V (ss_cold, 125 °C)
     -
     - supply
   * - gm/Id of M1, alone and with its source resistor
     - 13.0 /V, 2.83 /V
     - 16.7 /V (ss_cold, -40 °C), 3.01 /V (ff_hot_low, -40 °C)
     -
     - supply

The margin of the folding devices is small because they run in weak
inversion, where BSIM4's vdsat is a few thermal voltages. The extracted
netlist will carry no deep n-well junction. Without DW1 and DW2 the box
coefficient at tt and 1.8 V reads 24.62 ppm/°C instead of 24.60 ppm/°C,
and VREF at 125 °C differs by 0.46 mV against the 0.5 mV that the
architecture allows (``make -C study/bandgap_review`` at commit d7fe234,
recorded in the design review). Wells of 12 units in one row, with more
perimeter, would move it by 0.52 mV, so DW1 and DW2 take the stacked plan
of two rows of six units in each well (*DTMOS element study*, deep n-well
plan).

A 300-sample mismatch run at the same commit gives a VREF sigma of 0.68 %
of its mean, 0.45 % from the input pair, 0.28 % from the folding and load
devices with their source resistors and 0.44 % from the core. An offset at
the input pair reaches VREF with a gain of 6.5.

.. figure:: figures/bandgap_vref_temp.png

   VREF against temperature at tt and 1.8 V on the schematic, drawn by
   ``make figures`` at commit 6782d74.

Testbenches
-----------

Each testbench is an xschem schematic under ``xschem/tb/`` that netlists
into ``build/benches/``. Every bench loads VREF with 1 pF and IREF with a
0.6 V source.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Bench
     - Analysis
     - Figures
   * - dc
     - operating point, 30 mismatch samples at tt for the vref_sigma row
     - ``vref_v``, ``offset_uv`` (V(X) - V(Y)), ``iref_ua``
   * - tempco
     - DC temperature sweep from -40 to 125 °C in 5 °C steps, written with
       ``wrdata`` and read by ``check/boxtc.tcl``
     - ``tc_ppm``, the extremes and their temperatures, VREF at 27 °C
   * - line
     - DC sweep of VDD from 1.62 to 1.98 V
     - ``sens_mv_per_v``
   * - supply
     - operating point at the corner's supply, and the offset at 1.62 and
       1.98 V
     - ``idd_ua``, ``vg_v``, vds - vdsat of the tail, pair, folding
       devices, cascodes, output stage and M4, gm/Id of M1 and M2 alone and
       with their source resistors, ``offset_change_uv``
   * - loop
     - AC, loop gain at ``vg`` by Blackman's formula: the impedance of
       ``vg`` with the loop closed, and in a second instance whose X and Y
       are held at AC ground by 1 F, give T = Z_held / Z_closed - 1
     - ``pm_deg``, ``fc_hz``, ``dc_gain_db``
   * - startup
     - operating point with ``vg`` pulled down and released, then a transient
       from a supply ramp of 1 us or 1 ms at -40, 0, 27 and 125 °C, written
       with ``wrdata`` and read by ``check/settle.tcl``
     - ``vref_target_v``, ``t_start_us``
   * - crossing
     - ``vg`` forced from VDD to 0 V in a 1000 s transient at every 5 °C
       from -40 to 125 °C and at 27 °C, 30 mismatch samples at tt, read by
       ``check/crossings.tcl``
     - ``crossings_min``, ``crossings_max``, ``separation_mv``

``check/boxtc.tcl`` takes the box coefficient as (max VREF - min VREF) /
(VREF at 27 °C × 165 K), with VREF at 27 °C interpolated when the sweep has
no point there. It fails on a sweep that does not reach -40 or 125 °C, on
temperatures that do not rise, and on an empty, cut-short or garbled file.
Its cases are in ``tests/cases/boxtc/``, with the hand calculation of the
parabola case in the README there.

Not done yet
------------

The layout and the sign-off on the extracted netlist are not built. Their
rows are listed in ``signoff/pending``, and so is the start-up entry of the
M3 fault, which the schematic does not fail (*Start-up and crossing
study*).

Two points bear on the layout. The input pair has its n-well on VDD, while
``prim_ccpair`` ties the n-well to the common source, so the bandgap needs
the pair with its well as a separate terminal. DW1 and DW2 stand for the
deep n-well junctions, which Magic extracts as capacitance only, so LVS
will find them in the schematic alone.
