Snerra layout primitives
========================

The primitives are Tcl procedures in the namespace ``snerra`` that draw
devices of sky130A into Magic's current edit cell. They are loaded with
``source magic/snerra.tcl`` in a Magic session that runs the sky130A
technology, and every device comes from the kit's own Magic generators. All
coordinates and sizes are in um.

Each procedure checks its arguments before it draws. A rejected call leaves
the edit cell unchanged and raises an error whose message begins with
``snerra:`` and names the argument and the limit, for example
``snerra: w is 120 um, above the limit of 100.0 um``. The error code is
``SNERRA`` followed by the argument. A call that is accepted draws a layout
that is clean in Magic's full DRC rules, and the size sweeps in ``tests/``
show this over the accepted range.

Each procedure returns a dictionary. ``bbox`` is the extent of everything
drawn, wells and implants included, as ``{x0 y0 x1 y1}``. ``terminals``
maps each net to ``{x y layer}``, a point on metal where the net is labelled
and where a block generator can connect to it.

Common limits
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Limit
   * - MOS devices
     - nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt
   * - finger width ``w``
     - from the kit generator's wmin to 100 um
   * - finger length ``l``
     - from the kit generator's lmin to 25 um. A longer finger would leave
       the middle of its diffusion beyond the latch-up reach of the tap
       columns on both sides of it.
   * - ring width ``-ring``
     - 0.41 to 10 um, or 0
   * - ``-origin``
     - two numbers from -10,000 to 10,000 um
   * - ``-kit``
     - must be the technology Magic has loaded (sky130A)
   * - net names
     - a letter followed by letters, digits or ``_``
   * - numbers
     - decimal. Hexadecimal, binary and octal forms such as ``0x10``,
       ``0b1`` or ``010``, which Tcl would read as numbers, are refused.

The MOS arrays are drawn inside a closed tap ring by default, p+ in the
substrate for nfets and n+ in an n-well for pfets. With ``-ring 0`` they get
a full-height tap column at each end of the rows instead, and the block that
places them must draw the ring. Tap columns are also placed inside long rows
so that every diffusion lies within 14 um of a tap.

snerra::ccpair
--------------

``snerra::ccpair device w l fingers pattern ?options?`` draws a
common-centroid differential pair. Each letter of the pattern is one unit
of ``fingers`` divided by the number of A in the pattern, and rows are
separated by ``/``. Shorted dummy fingers are placed at both ends of every
row.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Argument or option
     - Default
     - Meaning and limits
   * - ``device``, ``w``, ``l``
     -
     - one finger, within the common limits
   * - ``fingers``
     -
     - fingers of each side, 1 to 256, divisible by the units of a side
   * - ``pattern``
     -
     - A and B only, rows of equal length, equal counts of A and B and equal
       centroids (ABBA, ABBA/BAAB)
   * - ``-names``
     - ``{G1 G2 D1 D2 S}``
     - gate A, gate B, drain A, drain B and the common source. The two
       drains and the source must differ, and the gates may share a net or
       sit on their own drains.
   * - ``-body``
     - the source net
     - the well or substrate net, which is also the ring's net
   * - ``-dummies``
     - 1
     - dummy fingers at each row end, 0 to 8
   * - ``-ring``, ``-origin``, ``-kit``
     - 0.5, ``{0 0}``, sky130A
     - as in the common limits
   * - ``-group``
     - ``pair``
     - name of the ring tag

It returns ``bbox``, ``terminals`` (the five nets, and the body net on the
ring's metal1), ``devices`` (the instance names, dummies included) and
``group`` (the tag actually stored).

snerra::mirror
--------------

``snerra::mirror device w l ratios dummies ?options?`` draws a mirror array
with one gate net. Each output is ``ratio`` units of ``-fingers`` fingers,
and the units are interleaved point-symmetrically over the rows.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Argument or option
     - Default
     - Meaning and limits
   * - ``device``, ``w``, ``l``
     -
     - one finger, within the common limits
   * - ``ratios``
     -
     - one integer of 1 to 64 for each output
   * - ``dummies``
     -
     - dummy fingers at each row end, 0 to 8
   * - ``-fingers``
     - 2
     - fingers of one unit, 1 to 16
   * - ``-rows``
     - 2
     - 1 to 16, and the total finger count must divide among them
   * - ``-gate``
     - ``G``
     - the shared gate net
   * - ``-sources``
     - ``S``
     - one net, or one net for each output so that a block can add source
       resistors
   * - ``-drains``
     - ``D1 D2 …``
     - one net for each output, all different and none equal to its own
       output's source. A drain may be the gate net, which makes that output
       the diode.
   * - ``-body``
     - VSS for nfets, VDD for pfets
     - the well or substrate net, which is also the ring's net
   * - ``-ring``, ``-origin``, ``-kit``
     - 0.5, ``{0 0}``, sky130A
     - as in the common limits
   * - ``-group``
     - ``mirror``
     - name of the ring tag

It returns ``bbox``, ``terminals``, ``devices``, ``group`` and ``order``,
the output index of every unit in placement order.

snerra::guardring
-----------------

``snerra::guardring kind box width net ?options?`` draws a closed tap ring
whose inner edge is ``box``. It is contacted along its whole length, with
local interconnect and metal1 over the tap.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Argument
     - Meaning and limits
   * - ``kind``
     - ``p`` (p+ tap in the substrate) or ``n`` (n+ tap, with an n-well
       over the whole box)
   * - ``box``
     - ``{x0 y0 x1 y1}``, at least 1 um on each side
   * - ``width``
     - 0.41 to 10 um
   * - ``net``
     - the net labelled on the ring's metal1

It returns ``bbox`` and ``terminals`` with the one net.

snerra::resarray
----------------

``snerra::resarray type w length pattern dummies ?options?`` draws a row of
unit poly resistors with dummy units at both ends, inside a p+ ring. Each
letter of the pattern is one unit, in row order, and the units of one letter
form a group that is connected in series or in parallel. Each group has a
metal2 track above the row and one below. Series units are joined in row
order, alternately at the top and at the bottom, and parallel units share
one span at each end. The dummies are shorted at both ends and tied to the
ring.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Argument or option
     - Default
     - Meaning and limits
   * - ``type``
     -
     - ``high_po`` or ``xhigh_po``
   * - ``w``
     -
     - one of the kit's widths, 0.35, 0.69, 1.41, 2.85 or 5.73 um
   * - ``length``
     -
     - the kit generator's ``l``, 0.51 to 100 um on the 0.01 um grid. The
       generator draws the body 0.16 um shorter than ``l``, so its own
       minimum of 0.5 um would break poly.1a.
   * - ``pattern``
     -
     - letters A to Z, one for each unit, at most 256 units
   * - ``dummies``
     -
     - dummy units at each end, 0 to 8
   * - ``-names``
     - ``{A {AP AM} …}``
     - the two end nets of each group. When given, every letter of the
       pattern must be named, with no net used twice and none equal to the
       dummy net.
   * - ``-connect``
     - series
     - ``{A series B parallel}``, only for letters of the pattern
   * - ``-dummy``
     - ``VSS``
     - net of the dummies and of the ring
   * - ``-ring``, ``-origin``, ``-kit``
     - 0.5, ``{0 0}``, sky130A
     - as in the common limits. With ``-ring 0`` a p+ column is drawn at
       each end instead.
   * - ``-group``
     - ``resarray``
     - name of the ring tag

It returns ``bbox``, ``terminals`` (the first net of each group on metal2
at the left end of its lower track, the second at the right end of its last
track, and the dummy net on the ring), ``devices`` and ``group``.

Note that LVS merges series resistors and does not compare resistor bodies,
so a wrong unit count passes it. The resarray bench catches such a fault as
a ratio error.

snerra::caparray
----------------

``snerra::caparray w l ratios ?options?`` draws cap_mim_m3_1 units of one
size in a grid, with a ring of dummy units around it. Each unit and its
mirror image through the centre of the grid belong to the same capacitor, so
``{4 4}`` gives a checkerboard. Every plate drops to metal3 tracks in a
channel below its row, and all tracks run the full width to metal4 straps
on the right. The tracks are ordered so that each top plate runs between its
own bottom plate and the dummy net, and no two top plates are neighbours.
The array needs no guard ring and stores no ring tag.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Argument or option
     - Default
     - Meaning and limits
   * - ``w``, ``l``
     -
     - unit plate size, the kit generator's 2 to 30 um, on the 0.01 um grid
   * - ``ratios``
     -
     - units of each capacitor, 1 to 8 capacitors of 1 to 32 units and at
       most 64 units in all. At most one ratio may be odd, because every
       unit except the middle one needs its mirror image.
   * - ``-names``
     - ``C1 C2 …``
     - top-plate nets, all different and none equal to a bottom net or the
       dummy net
   * - ``-bottoms``
     - ``B1 B2 …``
     - bottom-plate nets, which may repeat and may be the dummy net
   * - ``-dummies``
     - 1
     - rings of dummy units, 0 to 2
   * - ``-dummy``
     - ``VSS``
     - net of both plates of every dummy
   * - ``-rows``
     - the largest divisor of the unit count not above its square root
     - rows of the active grid, which must divide the unit count
   * - ``-origin``, ``-kit``
     - ``{0 0}``, sky130A
     - as in the common limits

It returns ``bbox``, ``terminals`` (every top, bottom and dummy net on a
metal4 strap), ``grid`` (the net of every unit, bottom row first),
``rows`` and ``columns``.

snerra::dtmos
-------------

``snerra::dtmos device w l units1 units2 ?options?`` draws the two
reference elements of the current-summing bandgap, D1 of ``units1`` units
on node X and D2 of ``units2`` units on node D2. Each unit is one nfet of
two fingers of width ``w`` around one shared source diffusion, with the two
drains outside, drawn by the kit's generator with ``nf = 2``. Gate, drains
and p-well of every unit are the element's node and the source is VSS. No
diffusion is shared between units, which sit at a pitch of the unit width
plus 0.27 um.

The units fill four isolated p-wells in deep n-well, in one row in the order
D2, X, X, D2. Each deep n-well has an n-well ring that overlaps its edge by
0.4 um outside and 1.03 um inside, with an n+ tap, and a p+ ring 0.2 um
inside the n-well. One metal1 frame over both rings ties the deep n-well
and the p-well to the node, so no deep n-well is on VDD. All four wells have
the same size, so X and D2 have the same deep n-well area and perimeter.
D2 fills its two wells, and the X wells hold D1 and ``units2 - units1``
dummies on X (every terminal on X). Wells on different nets are at least
6.3 um apart, and a p+ ring on VSS with a tap column in every gap encloses
all four.

Inside a well the rows alternate the side of their gate contacts, so the
gate bars of two rows meet in one channel and the sources of the next two
share a metal2 track in the other. Each track leaves the well on the right
and drops onto the substrate tap column. A dummy's source joins its gate
bar. The node of each well rises in metal2 to a metal3 bus above the
substrate ring, X on the lower bus and D2 on the upper one.

D1 and D2 share the centroid of their channels. D2's is the centre of the
array, and D1 is placed in pairs that are point-symmetric about it. An odd
D1 starts with one unit in the first X well and two in one column of the
second. The X wells are then spaced so that the centroid falls on the
centre in x, which is more than 6.3 um, and the first X well moves up and
the second down until the channels of those three units balance in y. The
channel of a unit lies 0.155 um off the middle of its cell, towards the
side away from its gate contacts, so with an odd row count the second X
well and the second D2 well start their rows with the other gate side, and
each pair stays point-symmetric. In ``prim_dtmos`` (D1 of 3, two rows) the X
wells are 11.45 um apart and shifted by ±5.43 um, which leaves the cell
120.7 um by 43.7 um. With three rows each well is 16.81 um by 37.97 um, with
11 % more perimeter per node than two rows of six, and the perimeter sets
most of the deep n-well leakage at 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Argument or option
     - Default
     - Meaning and limits
   * - ``device``
     -
     - nfet_01v8 or nfet_01v8_lvt
   * - ``w``
     -
     - finger width, 1 to 20 um
   * - ``l``
     -
     - finger length, 0.5 um (or the device's kit minimum, if larger) to 4 um
   * - ``units1``
     -
     - units of D1, 2 to 64 and not above ``units2``. An odd count needs at
       least 2 rows.
   * - ``units2``
     -
     - units of D2, 2 to 64 and even, half in each D2 well
   * - ``-rows``
     - 2
     - rows in each well, 1 to 8, which must divide ``units2 / 2``. Only
       the well's own p+ ring taps its p-well, so the rows and columns must
       leave the middle of the well within 14 um of that ring (LU.2).
   * - ``-nodes``
     - ``{X D2}``
     - the nodes of D1 and D2
   * - ``-source``
     - ``VSS``
     - the source and substrate net, different from both nodes
   * - ``-ring``
     - 0.6
     - width of the substrate ring, as in the common limits
   * - ``-group``
     - ``dtmos``
     - prefix of the ring tags
   * - ``-origin``, ``-kit``
     - ``{0 0}``, sky130A
     - as in the common limits

It returns ``bbox``, ``terminals`` (both nodes on their metal3 bus, the
source on the substrate ring), ``devices`` (``XD1_n``, ``XD2_n`` and the
dummies ``XDX_n``), ``wells`` (the node, deep n-well box, area and perimeter
of each well), ``nodes`` (the area and perimeter of each node's wells
together), ``groups``, ``places`` (the well, column and row of each D1 unit)
and ``shift``. Every well is tagged twice, ``n`` for its n+ ring and ``p``
for its p+ ring, and the whole array once as ``p`` for the substrate ring.

Ring tags and the guard ring check
----------------------------------

``snerra::tag_ring group kind box`` marks a device group that must sit
inside a closed tap ring, ``p`` or ``n``, and stores it as the cell property
``snerra_ring_GROUP`` with the box of the devices and their routing. A
second group of the same name gets a suffix, and the procedure returns the
name it stored. ``snerra::ring_tags`` lists the tags of the edit cell. The
tags are saved in the .mag file and not in the GDS. ``ccpair``, ``mirror``
and ``resarray`` tag their group whether or not they draw the ring.

``check/guardring.tcl`` reads a built layout in Magic and judges every
tagged group. It runs in ``make check`` on every test cell::

    magic -dnull -noconsole -rcfile magic/magicrc check/guardring.tcl build/mag/prim_ccpair.mag

A group passes when a tap ring of its kind, whose inner edge lies at most
6 um outside the tagged box, encloses the box and its contact layer is
closed as well. A p+ ring must not overlap an n-well and an n+ ring must lie
inside one. The check prints a line for each group and a summary line, and
exits with 1 when a group fails or the file is missing, garbled or cut
short.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Failure
     - Message
   * - no ring
     - ``no p+ ring within 6 um of the box …``
   * - open ring
     - ``p+ ring open at X Y over L um``
   * - contact missing
     - ``p+ ring not contacted at X Y over L um``
   * - wrong tap type
     - ``n+ ring around a p group at …``
   * - wrong well
     - ``p+ ring in an n-well at X Y``, ``n+ ring outside the n-well at X Y``
   * - unreadable file
     - ``no such layout``, ``not a Magic layout``, ``unparsed line N`` and
       others

On ``prim_guardring`` the check finds two groups and two closed rings. A
count made by reading ``prim_guardring.mag`` record by record gives the same:
the p+ tap records form one connected group with a hole, with one closed
group of contacts, and the n+ tap records form another.
On ``prim_dtmos`` it finds nine groups and nine closed rings, the n+ and
the p+ ring of each of the four wells and the substrate ring around them.

The check reads tags only from the top cell, judges p+ rings only against
the n-well (not against an isolated p-well or deep n-well), and takes a
closed contact area as contacted without checking the cut array that Magic
generates from it.

Test cells
----------

Each primitive has a test cell with a drawn xschem schematic, and the six
are signed off together in ``signoff/primitives.toml``. The areas and
figures below are from ``signoff run signoff/primitives.toml`` at commit
d1c40a9, which ended ``SIGNOFF PASS``, and for ``prim_dtmos`` at commit
f9d8227, which ended ``SIGNOFF PASS`` with all six cells. DRC, LVS and
extraction passed for every cell.

.. list-table::
   :header-rows: 1
   :widths: 18 52 15 15

   * - Cell
     - Content
     - Area (um²)
     - Wiring (fF)
   * - ``prim_guardring``
     - an nfet pair of w = 2 um and l = 1 um in a p+ ring and a pfet pair
       of the same size in an n+ ring
     - 218.46
     - 21.3
   * - ``prim_ccpair``
     - the bandgap's input pair, pfet_01v8_lvt, eight fingers of w = 25 um
       and l = 5 um per side (1,000 um²) in ABBA over BAAB, one dummy at
       each row end, n+ ring
     - 4,884.1
     - 771.8
   * - ``prim_mirror``
     - the bandgap's mirror unit, pfet_01v8_lvt of two fingers of
       w = 12 um and l = 10 um (240 um²) in the ratio 1 : 1 : 4 over two
       rows, separate sources, n+ ring
     - 4,982
     - 844.0
   * - ``prim_resarray``
     - the bandgap's R0, R1, R2 and R3 as 10, 41, 41 and 10 high_po units
       of w = 0.69 um and l = 39.3 um (19.0 kOhm each) in one interdigitated
       row, one dummy at each end, p+ ring, extracted with wire resistance
     - 6,687.7
     - 184.2
   * - ``prim_caparray``
     - the oscillator's C1 and C2, four cap_mim_m3_1 units of
       15.66 × 15.66 um each in a checkerboard, with one ring of 16 dummy
       units
     - 9,497.8
     - 529.9
   * - ``prim_dtmos``
     - the bandgap's elements, D1 of 3 units and D2 of 24 with 21 dummies,
       units of two nfet_01v8 fingers of w = 10 um and l = 1 um around one
       source, two rows of six in each of four wells of 23.09 × 26.26 um
     - 5,278.3
     - 381.7

The resistor units of ``prim_resarray`` are w = 0.69 um because the
tempco of the bandgap stays under 50 ppm/°C only within about ±0.6 % of the
best R1 / R0. At w = 0.69 um the sigma of R1 / R0 is 0.149 % by the kit's
constant (2.06 % um) and 0.153 % in 300 samples on the schematic, so three
sigma stays inside that window. At w = 0.35 um it would be about 0.30 %.
Note that R3 has 271 um² of body here, below the 400 um² that the
architecture asks of the bandgap's R3, so the bandgap must draw R3 wider or
longer than this test cell does.

Magic does not extract the deep n-well to substrate junction, so the ps2dn
diodes of ``prim_dtmos`` (DW1 to DW4, one of each well's drawn area and
perimeter) carry xschem's ``lvs_ignore=open``. ``make`` writes each cell's
schematic twice, to ``build/netlist/`` with every device and to
``build/lvs/`` with the lvs_ignore devices left out, and
``signoff/primitives.toml`` gives ``prim_dtmos`` the second. LVS and
``signoff sim --schematic`` therefore read the cell without its diodes, and
benches that want the leakage must use the bandgap's schematic. Each well of
``prim_dtmos`` is 606.345 um² with 98.7 um of perimeter, 1,212.69 um² and
197.4 um for each node, and the bandgap schematic's DW1 and DW2 take these
node totals.

Characterisation
~~~~~~~~~~~~~~~~

The four testbenches are xschem drawings under ``xschem/tb/``. Each row is
judged by ``signoff`` on the extracted netlist at tt (1.8 V, 27 °C),
ss_cold (1.62 V, -40 °C, resistors and capacitors high) and ff_hot (1.98 V,
125 °C, low), and the pair offset on 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 18 20

   * - Bench
     - Figure
     - Limit
     - Worst
     - Range over corners
   * - ``pair``
     - input offset sigma of ``prim_ccpair``
     - 1.5 mV
     - 0.467 mV at tt
     - 30 samples
   * - ``mirror``
     - systematic output error of ``prim_mirror``
     - ±1 %
     - 0.00027 % at ff_hot
     - 0.00024 to 0.00027 %
   * - ``resarray``
     - systematic ratio error of ``prim_resarray``
     - ±0.5 %
     - -0.035 % at ff_hot
     - -0.030 to -0.035 %
   * - ``caparray``
     - systematic ratio error of ``prim_caparray``
     - ±0.5 %
     - 0.0021 % at ff_hot
     - 0.0017 to 0.0021 %

The ``pair`` bench feeds the common source with 2 uA, holds both drains at
0.4 V and the first gate at 0.5 V, and sweeps the second gate. The offset is
the gate difference at which the drain currents are equal. The kit's
threshold constant for the lvt device (10.89 mV um) gives 0.34 mV for
1,000 um² from the threshold alone, against the 0.47 mV simulated. The
difference was not broken down into the model's other mismatch terms.

The ``mirror`` bench holds every drain at 0.4 V and servoes the gate until
the first output carries 0.75 uA, which is how the bandgap uses M1, M2 and
M4. With capacitance-only extraction the devices are identical, so the
figure is small. The same bench prints the error with a diode-connected
input and the outputs at 0.4 V (``diode2_pct``): 1.84 % at tt, 1.28 % at
ss_cold and 2.52 % at ff_hot, from channel-length modulation over the
difference in drain voltage. A block that uses the mirror with unequal drain
voltages must allow for it.

The ``resarray`` bench drives 1 uA from the supply through each group and
takes the resistance from its voltage. The wire resistance of the extracted
netlist sets the figure. The links of R0 run about ten unit pitches of
metal2, which adds about 52 Ohm per unit against 45 Ohm for R1, and predicts
-0.034 % against the -0.032 % simulated at tt. The same bench reads
190.35 kOhm and 780.44 kOhm with capacitance-only extraction, 10 and 41
units of the 19,034 Ohm that the model gives one unit.

The ``caparray`` bench places the array twice and drives the top plate of C1
in one and of C2 in the other with AC at 100 kHz, while every other net is at
AC ground. The top plates sit at VDD, on which the MIM model does not
depend. The model gives
499.91 fF per unit (2 fF/um² of area, 0.15 fF/um of perimeter), so 1,999.65 fF
for four, and the schematic reads 1,999.7 fF. The extracted capacitor reads
2,152.2 fF at tt, with 152.6 fF of wiring on each plate. Part of that is
metal4 over metal3 under the plate, which Magic extracts as wiring although
the kit's model already covers the plate, so absolute extracted capacitance
reads about 4.5 % high. The ratio is unaffected, because every unit carries
the same amount.

The ``dtmos`` bench forces the bandgap's element currents into X and D2 of
``prim_dtmos`` at -40, 27 and 125 °C and prints the difference voltage
V(X) - V(D2) and V(X). The currents are those of the bandgap schematic at
tt and 1.8 V, read through a 0 V source in series with each element
(``tclsh study/dtmos_element/extracted.tcl currents``): D1 409.87, 469.04
and 530.07 nA and D2 303.19, 364.82 and 431.95 nA. They differ because the
M3 share enters at X. No row binds the bench, so ``signoff run`` notes it as
not run, and ``make -C study/dtmos_element extracted`` runs it on the
extracted cell and on its schematic at the three corners, then compares the
junction values of every extracted finger with the drawn ones.

.. list-table:: ``dtmos`` bench, extracted against schematic, run at commit f9d8227 with ``make -C study/dtmos_element extracted``
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - V(X) - V(D2), -40 °C (mV)
     - 27 °C (mV)
     - 125 °C (mV)
     - V(X) at 27 °C (mV)
   * - tt
     - 57.252 (57.252)
     - 70.856 (70.856)
     - 91.183 (91.183)
     - 335.42 (335.42)
   * - ss_cold
     - 57.272 (57.272)
     - 70.912 (70.912)
     - 91.528 (91.523)
     - 346.98 (346.81)
   * - ff_hot
     - 57.232 (57.232)
     - 70.800 (70.801)
     - 90.868 (90.872)
     - 323.83 (324.00)

Each cell gives the extracted figure and, in parentheses, the schematic's.
The bench sets its own three temperatures at every corner, so ss_cold and
ff_hot differ from tt only in process, supply, resistors and capacitors.

At tt the extracted cell and the schematic agree to the last printed digit,
and so do the bandgap schematic's own difference voltages at the same
currents (57.2516, 70.8563 and 91.1824 mV). At 27 °C the difference is
1.175 times kT/q ln(8 × 469.04 / 364.82), close to the slope factor of
about 1.2 that the architecture gives the element. At ss_cold and ff_hot
V(X) differs by 0.17 mV in the same sense on both nodes, so the difference
voltage moves by at most 0.005 mV. The corner models shift a device written
as one instance with nf = 2 and mult = 3 by 0.17 mV less than the six
single fingers that extraction writes, which is the same offset. The
study's ``fingers.spice`` writes D1 both ways at 469.04 nA and 27 °C and
reads 346.81 against 346.98 mV at ss, 324.00 against 323.83 mV at ff and
the same at tt.

``check/junctions.tcl`` reads the extracted netlist and the LVS view and
compares the as, ps, ad and pd of every extracted finger with the drawn
value of its device divided by nf, the side on the schematic's source net
with as and ps and the other side with ad and pd, whatever the order in
which Magic wrote the terminals. A value passes within 1 % or 0.001 of the
drawn one, and every device must have nf times mult fingers. The check
exits with 1 on a mismatch and with 2 when an input cannot be read or a
finger matches no device. On ``prim_dtmos`` all 54 active fingers carry the
drawn values, as = 1.45 um² and ps = 10.29 um on the shared source and
ad = 2.9 um² and pd = 20.58 um on each drain, so Magic splits the shared
source evenly and no finger is left with as = 0. The 42 dummy fingers,
whose four terminals are all on X, carry the node's whole diffusion on one
finger and 0 on the others. Their junctions have both ends on X, so they
are counted and not compared. The tests run the check on a fresh extraction
of ``prim_dtmos`` in CI.

Known limits
------------

The Magic of this machine (8.3.629) leaves the precision resistor implants
(RPM and URPM) out of every CIF pass after the first in a session, and a DRC
run counts as one. ``magic/build.tcl`` therefore writes the GDS before it runs
DRC, and any block build must keep that order. The size sweeps in ``tests/``
run many DRC passes in one session and may miss the implant spacing rules,
which ``signoff`` checks on every test cell.
