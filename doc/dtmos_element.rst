DTMOS element study
===================

The reference element of the bandgap is an nfet_01v8 DTMOS unit of w = 20 um
and l = 1 um, with gate, drain and body tied together at the element terminal
and the source at ground. D1 is 3 units and D2 is 24 units (N = 8). In an
ideal-amplifier Banba core at tt with R0 of 10 high_po units and R1 = R2 of
41 units, the branch current is 0.745 uA at 27 °C (about 0.11 uA per D1
unit), and the box coefficient of VREF from -40 to 125 °C is 42.6 ppm/°C.
These are the values of the architecture, section Bandgap, and the study
confirms them.

The deep n-well leakage does not cancel as the architecture expects. With
equal well area and perimeter on X and on the D2 node, VREF still falls by
1.5 mV at 125 °C, three times the 0.5 mV that the architecture allows for the
ps2dn diodes. The leakage on the D2 node must be about 1.18 times that on X
for the two to cancel in VREF (see Deep n-well plan).

Every figure below was run at commit beca1de with
``make -C study/dtmos_element``, which runs the decks into
``build/study/dtmos_element/`` at the tt, ss and ff sections of the
combined library and prints the tables. The whole study takes about one
minute with ``-j3``.

Testbenches
-----------

Every temperature sweep covers -40 to 125 °C in 5 °C steps and 27 °C, one
operating point or DC sweep per temperature. Every deck runs with
reltol = 1e-6, because the default of 1e-3 moved VREF at 125 °C by up to
0.3 mV. The unit instance carries the as, ad, ps and pd of an unshared
contacted diffusion of 0.29 um (as = ad = 5.8 um², ps = pd = 40.58 um).

.. list-table::
   :header-rows: 1

   * - Deck
     - Contents
     - Analysis
   * - ``junction.spice``
     - ps2dn diodes of area 1000 and of perimeter 1000, 0.4 V reverse
     - operating point per temperature, gmin = 1e-21
   * - ``element.spice``
     - one unit of w = 20 um and one of w = 10 um, l = 1 um
     - terminal voltage from 0 to 0.8 V in 1 mV steps per temperature
   * - ``slope.spice``
     - one unit fed with 0.11 uA at 27 °C
     - operating point
   * - ``difference.spice``
     - units fed with the D1 current per unit and with 1/6, 1/8 and 1/12 of it
     - operating point per temperature
   * - search decks
     - ideal-amplifier cores, R0 of 8 to 13 units, R1 = R2 around 4.1 R0
     - operating point per temperature, tt only
   * - ``wells.spice``
     - the chosen core without and with ps2dn diodes of three well plans
     - operating point per temperature

The search and well decks are written by ``study.tcl``. In each core the
amplifier is a VCVS with a gain of 1e6 that drives three current sources of
1 uA/V into X, Y and the output, the last one scaled by 6 as M4. R3 is a
chain of 7 units, which puts VREF near 0.6 V. A behavioural source injects
1 uA exp(-V/20 mV) into X, where V is the amplifier output, so that the zero
current state is no solution. At the operating point it adds less than
1e-21 A. The table printer fails when a core leaves its operating point.

The high_po unit is ``sky130_fd_pr__res_high_po_0p69`` with l = 39.3 um,
19.035 kOhm at 27 °C. Resistor values are given below as whole units.

Deep n-well junction
--------------------

In ngspice the ``area`` of ``sky130_fd_pr__model__parasitic__diode_ps2dn``
is in um² and its ``perim`` is in um, because the library sets
``scale = 1e-6``. The leakage does not depend on the corner section.

.. list-table:: ps2dn leakage at 0.4 V reverse, run at commit beca1de with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Temperature
     - Area part (pA/um²)
     - Perimeter part (pA/um)
   * - -40 °C
     - 1.9e-10
     - 9.0e-10
   * - 27 °C
     - 4.0e-5
     - 5.1e-4
   * - 85 °C
     - 0.0417
     - 0.929
   * - 125 °C
     - 1.57
     - 46.6

The values at 125 °C agree with the 1.56 pA/um² and 46 pA/um of the design
review, finding 20. Below about 60 °C the default gmin of 1e-12 S carries
more current than the 1000 um² diode, so the junction deck lowers it. The current of a
voltage source in series with a ps2dn diode is lost in rounding (it read 0
for 1.57 nA at 125 °C), so the deck reads the diode current itself.

Element characteristic
----------------------

.. list-table:: Terminal voltage (mV) and slope (mV/decade) of one unit, w = 20 um, at tt, run at commit beca1de with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Current
     - -40 °C
     - 27 °C
     - 125 °C
   * - 0.01 uA
     - 324.0, 53.1
     - 251.9, 67.2
     - 128.7, 89.4
   * - 0.03 uA
     - 349.7, 54.7
     - 284.3, 68.9
     - 172.1, 92.0
   * - 0.11 uA
     - 381.2, 57.3
     - 324.0, 71.8
     - 224.7, 94.6
   * - 0.33 uA
     - 409.2, 60.2
     - 359.0, 74.9
     - 270.5, 97.5
   * - 1 uA
     - 438.9, 63.4
     - 395.9, 78.4
     - 318.2, 100.7

At 0.11 uA and 27 °C the voltage is 11.3 mV higher at ss and 11.3 mV lower
at ff than at tt, and over the whole table the slopes at ss and ff differ
from tt by at most 1.1 mV/decade.

Slope at the operating point
----------------------------

In weak inversion the drain current follows exp((Vgs - Vth) / (n Vt)), so
gm = Id / (n Vt), and gmbs / gm is the fall of the threshold per volt of
forward body bias. With the body tied to the gate, a rise dV of the terminal
lowers the threshold by (gmbs / gm) dV, so the exponent grows by
(1 + gmbs / gm) dV / (n Vt). The slope is therefore

   S = ln 10 · Vt · n / (1 + gmbs / gm).

The operating point at 0.11 uA and 27 °C at tt gives Id = 109.68 nA,
gm = 2.5863 uS, gmbs = 0.9083 uS and vgsteff = 0.96 mV, which is deep weak
inversion. With Vt = 25.865 mV:

* n = 109.68 nA / (2.5863 uS × 25.865 mV) = 1.640
* gmbs / gm = 0.9083 / 2.5863 = 0.351
* n / (1 + gmbs / gm) = 1.640 / 1.351 = 1.214
* S = 2.3026 × 25.865 mV × 1.214 = 72.3 mV/decade

.. list-table:: Slope at 0.11 uA and 27 °C, run at commit beca1de with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Corner
     - n
     - gmbs / gm
     - Effective factor
     - Hand (mV/decade)
     - Simulated (mV/decade)
     - n Vt ln 10 (mV/decade)
   * - tt
     - 1.640
     - 0.351
     - 1.214
     - 72.27
     - 71.76
     - 97.65
   * - ss
     - 1.647
     - 0.356
     - 1.214
     - 72.32
     - 71.89
     - 98.06
   * - ff
     - 1.633
     - 0.347
     - 1.213
     - 72.22
     - 71.73
     - 97.25

The simulated slope is taken from the 1 mV sweep across 0.11 uA. The hand
value is 0.7 % high because it leaves out gds (23.5 nS) and the source
junction (0.32 nA, 9.4 nS). Using n alone, as for a plain diode-connected
device, would give 36 % too much, and the ideal DTMOS factor of 1 would give
59.6 mV/decade, 17 % too little.

Difference voltage
------------------

D1 and D2 carry the same current in the core, because R1 = R2 and
V(X) = V(Y), so the current density ratio is the unit ratio N. The table
gives D1 minus D2 for one unit at the D1 current per unit and one at 1/N of
it.

.. list-table:: Difference voltage at tt (mV), with the slope of a straight-line fit and the span of its residual, run at commit beca1de with ``make -C study/dtmos_element``
   :header-rows: 1

   * - w (um)
     - uA per D1 unit
     - N
     - -40 °C
     - 27 °C
     - 125 °C
     - Slope (uV/K)
     - Residual (mV)
   * - 20
     - 0.05
     - 8
     - 48.72
     - 61.49
     - 81.92
     - 199.3
     - 1.11
   * - 20
     - 0.0825
     - 8
     - 49.41
     - 62.27
     - 82.96
     - 200.5
     - 1.25
   * - 20
     - 0.11
     - 6
     - 43.15
     - 54.29
     - 72.18
     - 173.3
     - 1.06
   * - 20
     - 0.11
     - 8
     - 49.86
     - 62.77
     - 83.51
     - 200.9
     - 1.24
   * - 20
     - 0.11
     - 12
     - 59.24
     - 74.63
     - 99.31
     - 239.6
     - 1.44
   * - 20
     - 0.165
     - 8
     - 50.56
     - 63.55
     - 84.27
     - 201.5
     - 1.15
   * - 20
     - 0.2
     - 8
     - 50.92
     - 63.95
     - 84.65
     - 201.7
     - 1.08
   * - 10
     - 0.055
     - 8
     - 49.87
     - 62.78
     - 83.55
     - 201.1
     - 1.26
   * - 10
     - 0.11
     - 8
     - 51.11
     - 64.16
     - 84.87
     - 202.0
     - 1.06

The D1 currents of 0.165 and 0.0825 uA per unit are D1 of 2 and of 4 units
at the same element current as 3 units at 0.11 uA. At 27 °C the difference
is 17 % above kT/q ln N (53.78 mV for N = 8), which is the effective factor
of the slope. The difference depends on current density only, so w = 10 um
at 0.055 uA matches w = 20 um at 0.11 uA within 0.04 mV. For N = 8 at
0.11 uA, ss gives 49.87, 62.81 and 84.14 mV and ff gives 49.85, 62.72 and
82.92 mV at -40, 27 and 125 °C.

Ideal-amplifier core
--------------------

For each R0 of 8 to 13 units, every R1 = R2 from 3.6 R0 to 4.6 R0 units was
simulated at tt. The table gives the three R1 with the lowest box
coefficient of VREF for each R0.

.. list-table:: Best whole-unit cores at tt, run at commit beca1de with ``make -C study/dtmos_element``
   :header-rows: 1

   * - R0 (units)
     - R1 = R2 (units)
     - R1 / R0
     - Box coefficient (ppm/°C)
     - Branch current at 27 °C (uA)
     - VREF at 27 °C (V)
   * - 9
     - 36
     - 4.000
     - 49.4
     - 0.845
     - 0.676
   * - 10
     - 40
     - 4.000
     - 56.1
     - 0.755
     - 0.604
   * - 10
     - 41
     - 4.100
     - 42.6
     - 0.745
     - 0.596
   * - 10
     - 42
     - 4.200
     - 60.9
     - 0.735
     - 0.588
   * - 11
     - 46
     - 4.182
     - 42.0
     - 0.665
     - 0.532
   * - 12
     - 50
     - 4.167
     - 44.4
     - 0.608
     - 0.486
   * - 13
     - 55
     - 4.231
     - 41.5
     - 0.553
     - 0.442

R0 of 10 units is 0.190 MOhm and R1 of 41 units is 0.780 MOhm. The best of
the whole search, 13 and 55 units, is only 1.1 ppm/°C lower and carries
26 % less current. One unit more or less in R1 changes R1 / R0 by 2.4 %,
which is wider than the ±0.6 % window of the architecture, so at R0 of 10
units only R1 of 41 units stays under 50 ppm/°C. With the same 10 and 41
units the core reads 50.0 ppm/°C at ss and 38.8 ppm/°C at ff.

Deep n-well plan
----------------

One unit drawn by ``sky130::sky130_fd_pr__nfet_01v8_draw`` with nf = 1 and
no guard ring measures 1.58 um by 20.57 um. Its diffusion is 1.58 um by
20 um, so each unit has its own source and drain of 0.29 um. Units are
placed in a row at a pitch of 1.85 um (diffusion spacing 0.27 um). The plan
uses the widths and rules below, and the deep n-well edge lies 2.26 um
outside the row, the sum of the first four.

.. list-table::
   :header-rows: 1

   * - Item
     - Width (um)
     - Source
   * - unit to p-well tap ring
     - 0.5
     - library gap
   * - p-well tap ring (p+)
     - 0.6
     - library tap width
   * - p+ tap to n-well
     - 0.13
     - diff/tap.11
   * - n-well inside the deep n-well
     - 1.03
     - nwell.5a
   * - n-well outside the deep n-well
     - 0.4
     - nwell.5a
   * - deep n-well to deep n-well
     - 6.3
     - dnwell.3

A well of 12 unit positions is then 26.45 um by 25.09 um of deep n-well. The
planned array has four such wells in one row, in the order D2, X, X, D2. D2
has 12 units in each of its wells. X holds the 3 units of D1 and 21 dummies,
2 units in one well and 1 in the other, placed so that their centroid falls
on the centre of the row. With 6.3 um between wells the row is 124.7 um long.

.. list-table:: Deep n-well per node, run at commit beca1de with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Plan
     - Node
     - Wells (um)
     - Area (um²)
     - Perimeter (um)
   * - equal
     - X and D2, each
     - two of 26.45 × 25.09
     - 1327.3
     - 206.16
   * - unequal
     - X
     - one of 9.80 × 25.09 (3 units)
     - 245.9
     - 69.78
   * - smaller
     - X
     - two of 19.05 × 25.09 (8 positions each)
     - 955.9
     - 176.56

In the unequal and smaller plans D2 is as in the equal plan. The leakage
was simulated in the chosen core with a ps2dn diode of the node totals on X
and on the D2 node, at the reverse bias of the node.

.. list-table:: ps2dn leakage at 125 °C and its effect on VREF, run at commit beca1de with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Corner
     - Plan
     - X (nA)
     - D2 node (nA)
     - D2 / X
     - VREF change at 125 °C (mV)
     - Box coefficient without, with (ppm/°C)
   * - tt
     - equal
     - 11.63
     - 11.46
     - 0.985
     - -1.54
     - 42.6, 58.1
   * - tt
     - unequal
     - 3.62
     - 11.46
     - 3.17
     - +3.16
     - 42.6, 35.8
   * - tt
     - smaller
     - 9.68
     - 11.46
     - 1.18
     - -0.38
     - 42.6, 46.4
   * - ss
     - equal
     - 11.64
     - 11.49
     - 0.987
     - -1.47
     - 50.0, 64.5
   * - ss
     - smaller
     - 9.69
     - 11.49
     - 1.19
     - -0.33
     - 50.0, 53.2
   * - ff
     - equal
     - 11.63
     - 11.41
     - 0.981
     - -1.62
     - 38.8, 55.4
   * - ff
     - smaller
     - 9.67
     - 11.41
     - 1.18
     - -0.43
     - 38.8, 43.2

The leakage is the same at every corner, and each node loses about 1.7 % of
the branch current (0.697 uA at 125 °C at tt). Equal wells cancel the
leakage in the difference voltage, since D1 and D2 lose the same current,
but the element current falls by the leakage, so V(X) drops by about
1 mV and the V(X) / R1 share of the branch current with it. The design
review, finding 20, estimated 0.30 to 0.39 mV for equal wells of this size. A larger
leakage on the D2 node than on X raises the current in R0 and offsets this.
A first-order balance gives D2 / X = 1 + R0 / (R1 + S / I), with S the slope
per e-fold (41 mV at 125 °C) and I the element current, which is about 1.2
for these values and agrees with the smaller plan. The unequal plan, with
D1 alone in a small well, overshoots to +3.2 mV and lowers the box
coefficient only because the hot end of the uncorrected curve falls.

Choice
------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - N
     - 8
   * - unit
     - nfet_01v8, w = 20 um, l = 1 um, nf = 1, unshared diffusion
   * - D1, D2
     - 3 and 24 units
   * - D1 current
     - 0.11 uA per unit at 27 °C (0.745 uA per branch)
   * - R0, R1 = R2
     - 10 and 41 units of 19.0 kOhm
   * - box coefficient, ideal amplifier, tt
     - 42.6 ppm/°C

N = 8 keeps the difference voltage near 63 mV at 27 °C, so that an
amplifier offset of 0.45 mV is 0.7 % of it, with D2 at 24 units. N = 12
would need 36 units for a gain of 19 % in the difference voltage. The
difference and its curvature change little between 0.05 and 0.2 uA per
unit, so the current is set by the branch current of about 0.75 uA that
keeps R1 and R2 near 0.78 MOhm. D1 of 3 units keeps the density at 0.11 uA
per unit, where the best first-order coefficient was found. A unit of
w = 10 um gives the same difference at half the current per unit, so it
needs twice the units, dummies and connections for the same current. The deep n-wells should follow the smaller plan rather
than equal area and perimeter. That plan holds the ps2dn shift at 125 °C
under 0.5 mV at every corner.

Not run
-------

Mismatch, the real amplifier and mirrors, the start-up devices and the
resistor corners were not simulated. Only tt was searched for R1 / R0. The
well plan is a calculation from one drawn unit, and the array itself, its
taps and its routing are left to the element generator. The ps2dn
capacitance and the vertical NPN of each unit were not studied.
