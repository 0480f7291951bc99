DTMOS element study
===================

The reference element of the bandgap is an nfet_01v8 DTMOS unit of two
fingers of w = 10 um and l = 1 um on either side of one shared source
diffusion, with the two drains outside. Gate, drain and body are tied
together at the element terminal and the source is at ground. As one device
the unit is w = 20 um and nf = 2 with as = 2.9 um², ps = 20.58 um,
ad = 5.8 um² and pd = 41.16 um. D1 is 3 units and D2 is 24 units (N = 8).
In an ideal-amplifier Banba core at tt with R0 of 10 high_po units and
R1 = R2 of 40 units, the branch current is 0.756 uA at 27 °C (about 0.11 uA
per D1 unit), and the box coefficient of VREF from -40 to 125 °C is
17.6 ppm/°C.

The study keeps the earlier separate-source unit for comparison. It is one
finger of w = 20 um with its own source diffusion (as = ad = 5.8 um²,
ps = pd = 40.58 um). Its forward-biased source junction carries 30.1 % of
the D1 current and 35.3 % of the D2 current at 125 °C, against 11.1 % and
13.5 % for the shared-source unit, and its best core at R0 of 10 units reads
42.6 ppm/°C.

Equal deep n-wells on X and on the D2 node do not cancel in VREF of the
ideal core. In the shared-source core the ps2dn diodes of wells in one row
lower VREF by 1.75 mV at 125 °C and raise the box coefficient to
35.1 ppm/°C (see Deep n-well plan). The schematic, with its M3 share and
real amplifier, moves by 0.46 mV with the stacked wells that it carries
(*Design review*, runs on the bandgap schematic).

Every figure below was run at commit d7fe234 with
``make -C study/dtmos_element``, which runs the decks into
``build/study/dtmos_element/`` at the tt, ss and ff sections of the
combined library and prints the tables. The whole study takes under two
minutes with ``-j3``.

Testbenches
-----------

Every temperature sweep covers -40 to 125 °C in 5 °C steps and 27 °C, one
operating point or DC sweep per temperature. Every deck runs with
reltol = 1e-6, because the default of 1e-3 moved VREF at 125 °C by up to
0.3 mV. The generated decks also set gmin = 1e-21, because the default of
1e-12 S adds about 0.4 pA per unit to the source junction current, more than
the shared-source junction carries at -40 °C.

.. list-table::
   :header-rows: 1

   * - Deck
     - Contents
     - Analysis
   * - ``junction.spice``
     - ps2dn diodes of area 1000 and of perimeter 1000, 0.4 V reverse
     - operating point per temperature, gmin = 1e-21
   * - ``element.spice``
     - one separate-source unit of w = 20 um, one of w = 10 um and one
       shared-source unit, l = 1 um
     - terminal voltage from 0 to 0.8 V in 1 mV steps per temperature
   * - ``slope.spice``
     - one separate-source unit fed with 0.11 uA at 27 °C
     - operating point
   * - ``difference.spice``
     - units fed with the D1 current per unit and with 1/6, 1/8 and 1/12 of it
     - operating point per temperature
   * - search decks
     - ideal-amplifier cores of each unit, R0 of 8 to 13 units, R1 = R2
       from 3.6 R0 to 4.6 R0
     - operating point per temperature, tt only
   * - ``source.spice``
     - the chosen core of each unit and its best core, with 0 V sources at
       the source pin and the body pin of D1 and D2
     - operating point per temperature
   * - ``wells.spice``
     - the chosen shared-source core without and with ps2dn diodes of three
       well plans
     - operating point per temperature

The search, source and well decks are written by ``study.tcl``. In each
core the amplifier is a VCVS with a gain of 1e6 that drives three current
sources of 1 uA/V into X, Y and the output, the last one scaled by 6 as M4.
R3 is a chain of 7 units, which puts VREF near 0.6 V. A behavioural source
injects 1 uA exp(-V/20 mV) into X, where V is the amplifier output, so that
the zero current state is no solution. At the operating point it adds less
than 1e-21 A. The table printer fails when a core leaves its operating
point, when a result table is missing, empty or garbled, or when its
temperatures are not those of the sweep.

The high_po unit is ``sky130_fd_pr__res_high_po_0p69`` with l = 39.3 um,
19.035 kOhm at 27 °C. Resistor values are given below as whole units.

Both units are drawn by the kit's generator
(``sky130::sky130_fd_pr__nfet_01v8``) with no guard ring. Every source and
drain diffusion is 0.29 um wide. The study derives as, ps, ad and pd from
the drawn diffusion and fails when they differ from the values in the decks.

.. list-table:: Drawn units, run at commit d7fe234 with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Unit
     - Fingers
     - Footprint (um)
     - as (um²)
     - ps (um)
     - ad (um²)
     - pd (um)
   * - separate source
     - 1 of w = 20 um
     - 1.58 × 20.57
     - 5.80
     - 40.58
     - 5.80
     - 40.58
   * - shared source
     - 2 of w = 10 um
     - 2.87 × 10.57
     - 2.90
     - 20.58
     - 5.80
     - 41.16

Deep n-well junction
--------------------

In ngspice the ``area`` of ``sky130_fd_pr__model__parasitic__diode_ps2dn``
is in um² and its ``perim`` is in um, because the library sets
``scale = 1e-6``. The leakage does not depend on the corner section.

.. list-table:: ps2dn leakage at 0.4 V reverse, run at commit d7fe234 with ``make -C study/dtmos_element``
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
more current than the 1000 um² diode, so the junction deck lowers it. The
current of a voltage source in series with a ps2dn diode is lost in rounding
(it read 0 for 1.57 nA at 125 °C), so the deck reads the diode current
itself.

Element characteristic
----------------------

.. list-table:: Terminal voltage (mV) and slope (mV/decade) of one unit at tt, run at commit d7fe234 with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Current
     - Separate, -40 °C
     - Separate, 27 °C
     - Separate, 125 °C
     - Shared, 125 °C
   * - 0.01 uA
     - 324.0, 53.1
     - 251.9, 67.2
     - 128.7, 89.4
     - 140.5, 87.9
   * - 0.03 uA
     - 349.7, 54.7
     - 284.3, 68.9
     - 172.1, 92.0
     - 183.0, 90.3
   * - 0.11 uA
     - 381.2, 57.3
     - 324.0, 71.8
     - 224.7, 94.6
     - 234.8, 93.6
   * - 0.33 uA
     - 409.2, 60.2
     - 359.0, 74.9
     - 270.5, 97.5
     - 280.4, 97.2
   * - 1 uA
     - 438.9, 63.4
     - 395.9, 78.4
     - 318.2, 100.7
     - 328.1, 101.2

At -40 and 27 °C the shared-source unit reads within 0.4 mV and
0.1 mV/decade of the separate-source unit. At 125 °C it reads 10 to 12 mV
higher, because its smaller junction carries less of the current. At
0.11 uA and 27 °C the separate-source unit is 11.3 mV higher at ss and
11.3 mV lower at ff than at tt, and over the whole table the slopes at ss
and ff differ from tt by at most 1.1 mV/decade.

Slope at the operating point
----------------------------

In weak inversion the drain current follows exp((Vgs - Vth) / (n Vt)), so
gm = Id / (n Vt), and gmbs / gm is the fall of the threshold per volt of
forward body bias. With the body tied to the gate, a rise dV of the terminal
lowers the threshold by (gmbs / gm) dV, so the exponent grows by
(1 + gmbs / gm) dV / (n Vt). The slope is therefore

   S = ln 10 · Vt · n / (1 + gmbs / gm).

The operating point of the separate-source unit at 0.11 uA and 27 °C at tt
gives Id = 109.68 nA, gm = 2.5863 uS, gmbs = 0.9083 uS and
vgsteff = 0.96 mV, which is deep weak inversion. With Vt = 25.865 mV:

* n = 109.68 nA / (2.5863 uS × 25.865 mV) = 1.640
* gmbs / gm = 0.9083 / 2.5863 = 0.351
* n / (1 + gmbs / gm) = 1.640 / 1.351 = 1.214
* S = 2.3026 × 25.865 mV × 1.214 = 72.3 mV/decade

.. list-table:: Slope of the separate-source unit at 0.11 uA and 27 °C, run at commit d7fe234 with ``make -C study/dtmos_element``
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
59.6 mV/decade, 17 % too little. The shared-source unit has the same
simulated slope at 27 °C.

Difference voltage
------------------

D1 and D2 carry the same current in the core, because R1 = R2 and
V(X) = V(Y), so the current density ratio is the unit ratio N. The table
gives D1 minus D2 for one unit at the D1 current per unit and one at 1/N of
it.

.. list-table:: Difference voltage at tt (mV), with the slope of a straight-line fit and the span of its residual, run at commit d7fe234 with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Unit
     - uA per D1 unit
     - N
     - -40 °C
     - 27 °C
     - 125 °C
     - Slope (uV/K)
     - Residual (mV)
   * - separate, w = 20 um
     - 0.05
     - 8
     - 48.72
     - 61.49
     - 81.92
     - 199.3
     - 1.11
   * - separate, w = 20 um
     - 0.0825
     - 8
     - 49.41
     - 62.27
     - 82.96
     - 200.5
     - 1.25
   * - separate, w = 20 um
     - 0.11
     - 6
     - 43.15
     - 54.29
     - 72.18
     - 173.3
     - 1.06
   * - separate, w = 20 um
     - 0.11
     - 8
     - 49.86
     - 62.77
     - 83.51
     - 200.9
     - 1.24
   * - separate, w = 20 um
     - 0.11
     - 12
     - 59.24
     - 74.63
     - 99.31
     - 239.6
     - 1.44
   * - separate, w = 20 um
     - 0.165
     - 8
     - 50.56
     - 63.55
     - 84.27
     - 201.5
     - 1.15
   * - separate, w = 20 um
     - 0.2
     - 8
     - 50.92
     - 63.95
     - 84.65
     - 201.7
     - 1.08
   * - separate, w = 10 um
     - 0.055
     - 8
     - 49.87
     - 62.78
     - 83.55
     - 201.1
     - 1.26
   * - separate, w = 10 um
     - 0.11
     - 8
     - 51.11
     - 64.16
     - 84.87
     - 202.0
     - 1.06
   * - shared
     - 0.11
     - 6
     - 43.15
     - 54.29
     - 71.05
     - 168.2
     - 0.32
   * - shared
     - 0.11
     - 8
     - 49.87
     - 62.77
     - 82.16
     - 194.7
     - 0.37
   * - shared
     - 0.11
     - 12
     - 59.25
     - 74.62
     - 97.69
     - 231.8
     - 0.42

The D1 currents of 0.165 and 0.0825 uA per unit are D1 of 2 and of 4 units
at the same element current as 3 units at 0.11 uA. At 27 °C the difference
is 17 % above kT/q ln N (53.78 mV for N = 8), which is the effective factor
of the slope. The difference depends on current density only, so w = 10 um
at 0.055 uA matches w = 20 um at 0.11 uA within 0.04 mV. The shared-source
unit gives the same difference within 0.01 mV at -40 and 27 °C but 1.35 mV
less at 125 °C for N = 8, and the residual of its line fit falls from 1.24
to 0.37 mV, because its junction shunts the low-density D2 less. For N = 8
at 0.11 uA the separate-source unit gives 49.87, 62.81 and 84.14 mV at ss
and 49.85, 62.72 and 82.92 mV at ff at -40, 27 and 125 °C, and the
shared-source unit gives 49.88, 62.81 and 82.51 mV at ss and 49.85, 62.72
and 81.84 mV at ff.

Ideal-amplifier core
--------------------

For each unit and each R0 of 8 to 13 units, every R1 = R2 from 3.6 R0 to
4.6 R0 units was simulated at tt. The table gives the R1 with the lowest box
coefficient of VREF for each R0.

.. list-table:: Best whole-unit cores at tt, run at commit d7fe234 with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Unit
     - R0 (units)
     - R1 = R2 (units)
     - R1 / R0
     - Box coefficient (ppm/°C)
     - Branch current at 27 °C (uA)
     - VREF at 27 °C (V)
   * - separate
     - 8
     - 32
     - 4.0000
     - 43.6
     - 0.9587
     - 0.7664
   * - separate
     - 9
     - 36
     - 4.0000
     - 49.4
     - 0.8452
     - 0.6757
   * - separate
     - 10
     - 41
     - 4.1000
     - 42.6
     - 0.7448
     - 0.5955
   * - separate
     - 11
     - 46
     - 4.1818
     - 42.1
     - 0.6654
     - 0.5320
   * - separate
     - 12
     - 50
     - 4.1667
     - 44.4
     - 0.6076
     - 0.4857
   * - separate
     - 13
     - 55
     - 4.2308
     - 41.5
     - 0.5532
     - 0.4422
   * - shared
     - 8
     - 31
     - 3.8750
     - 17.7
     - 0.9769
     - 0.7810
   * - shared
     - 9
     - 35
     - 3.8889
     - 24.4
     - 0.8595
     - 0.6871
   * - shared
     - 10
     - 40
     - 4.0000
     - 17.6
     - 0.7557
     - 0.6042
   * - shared
     - 11
     - 45
     - 4.0909
     - 22.9
     - 0.6740
     - 0.5389
   * - shared
     - 12
     - 49
     - 4.0833
     - 20.3
     - 0.6148
     - 0.4915
   * - shared
     - 13
     - 54
     - 4.1538
     - 17.3
     - 0.5591
     - 0.4470

The chosen core of each unit has R0 of 10 units (0.190 MOhm), which keeps
the branch near 0.75 uA, and the best R1 at that R0. For the shared-source
unit that is R1 of 40 units (0.760 MOhm) and R1 / R0 = 4.0, 2.4 % below the
4.1 of the separate-source unit, in line with the R0 about 2.2 % larger that
the design review, finding 21, gives for the schematic. One unit more or
less in R1 changes R1 / R0 by 2.5 %, and at R0 of 10 units the neighbouring
R1 read 56.1 and 60.9 ppm/°C for the separate-source unit and 38.2 and
40.6 ppm/°C for the shared-source unit. The best of the whole search for
the shared-source unit, 13 and 54 units, reads 17.3 ppm/°C and carries 26 %
less current. The best ratio moves with R0, because the junction share
depends on the current density.

Source junction
---------------

The source to p-well junction of each unit is forward biased by the element
voltage and conducts beside the channel. The source deck reads it as the
current of a 0 V source in series with the body pin of the element, and the
whole element current as the current of a 0 V source at its source pin. The
drain is tied to the body, so the drain junction is at zero bias and the
body current is the source junction current.

.. list-table:: Source junction current and its share of the element current in the chosen tt core of each unit, run at commit d7fe234 with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Unit
     - Temperature
     - Element current (uA)
     - D1 junction (nA)
     - D1 share (%)
     - D2 junction (nA)
     - D2 share (%)
   * - separate
     - -40 °C
     - 0.2677
     - 0.00281
     - 0.00105
     - 0.00334
     - 0.00125
   * - separate
     - 27 °C
     - 0.3297
     - 0.9466
     - 0.287
     - 1.158
     - 0.351
   * - separate
     - 75 °C
     - 0.3708
     - 16.26
     - 4.39
     - 20.01
     - 5.40
   * - separate
     - 125 °C
     - 0.4160
     - 125.3
     - 30.1
     - 146.7
     - 35.3
   * - shared
     - -40 °C
     - 0.2677
     - 0.000837
     - 0.000313
     - 0.000995
     - 0.000372
   * - shared
     - 27 °C
     - 0.3297
     - 0.2817
     - 0.0854
     - 0.3448
     - 0.105
   * - shared
     - 75 °C
     - 0.3699
     - 4.957
     - 1.34
     - 6.129
     - 1.66
   * - shared
     - 125 °C
     - 0.4095
     - 45.64
     - 11.1
     - 55.39
     - 13.5

D1 and D2 carry the same element current. D2 loses the larger share because
it runs at 1/8 of the D1 density and so at a lower voltage, where the
junction, with an emission coefficient of 1.29 against the element's
effective factor near 1.2, falls off more slowly than the channel.

The hand calculation below follows the junction equations of the BSIM4
code that ngspice runs for this model. The combined library's nfet_01v8 is
a subcircuit around the binned model ``nshort_model``, and both w = 20 um
and w = 10 um at l = 1 um fall in bin 4 (l from 1 to 2 um, w from 7 to
1010 um, version 4.5). Its junction parameters are literal numbers, so they
hold at every corner section:

* jss = 2.75e-3 A/m² (2.75e-15 A/um²) and jsws = 6e-10 A/m (6e-16 A/um)
* jswgs is not given, so the gate-edge sidewall carries no current
* njs = 1.2928, xtis = 2 and tnom = 30 °C
* permod = 1, so the model takes nf · weffcj off ps, with weffcj = w / nf
  because dwj = dwc = 0

With mtrlmod = 0 the code uses Eg(T) = 1.16 - 7.02e-4 T² / (T + 1108) and
k/q = 8.617087e-5 V/K. At 125 °C:

* Eg = 1.11428 eV at 303.15 K and 1.08611 eV at 398.15 K, and
  Vt = 26.1227 mV and 34.3089 mV
* the saturation current grows by exp((Eg0 / Vt0 - Eg / Vt + xtis ln(T / Tnom)) / njs)
  = exp((42.6557 - 31.6569 + 0.5452) / 1.2928) = 7551
* separate-source unit, Is = (5.80 um² × 2.75e-15 A/um² + (40.58 - 20.00) um × 6e-16 A/um) × 7551
  = 2.830e-14 A × 7551 = 2.137e-10 A
* shared-source unit, Is = (2.90 × 2.75e-15 + (20.58 - 2 × 10.00) × 6e-16) × 7551
  = 8.323e-15 A × 7551 = 6.285e-11 A
* the junction current is m Is (exp(V / (njs Vt)) - 1), with njs Vt = 44.355 mV,
  m the number of units and V the element voltage of the core at 125 °C

.. list-table:: Source junction at 125 °C and tt, hand calculation against simulation, run at commit d7fe234 with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Unit
     - Element
     - V (mV)
     - Hand (nA)
     - Simulated (nA)
     - Hand share (%)
     - Simulated share (%)
     - Share with permod = 0 (%)
   * - separate
     - D1
     - 234.22
     - 125.3
     - 125.3
     - 30.13
     - 30.13
     - 42.90
   * - separate
     - D2
     - 150.28
     - 146.7
     - 146.7
     - 35.27
     - 35.27
     - 50.23
   * - shared
     - D1
     - 243.65
     - 45.64
     - 45.64
     - 11.15
     - 11.14
     - 27.21
   * - shared
     - D2
     - 161.01
     - 55.39
     - 55.39
     - 13.53
     - 13.53
     - 33.03

Hand and simulation agree within 0.01 %, because the calculation uses the
model's own equations. A factor of 2 in any term would show as a ratio of 2,
and a perimeter that keeps its gate edge (permod = 0) gives the last column,
42.9 % instead of 30.1 % for D1 of the separate-source unit and 27.2 %
instead of 11.1 % for the shared-source unit. The middle diffusion of the
shared-source unit has 20 um of its 20.58 um perimeter on the gate edge,
which carries no current in this model. Its saturation current is therefore
0.294 of the separate-source unit (8.323e-15 A against 2.830e-14 A).

When as and ps are both zero the effective perimeter is negative, and the
same code replaces the saturation current by a fixed 1e-14 A at every
temperature. That gives 29.6 nA at 0.387 V and -40 °C and a current that
falls as the temperature rises, the spurious body current of a finger with
as = 0 that the architecture, section Bandgap, describes.

.. list-table:: Cores of both units at the process corners, run at commit d7fe234 with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Unit
     - R0, R1 (units)
     - Corner
     - Box coefficient (ppm/°C)
     - VREF at 27 °C (V)
     - Branch current at 27 °C (uA)
     - Junction share at 125 °C, D1 and D2 (%)
   * - separate
     - 10, 41
     - tt
     - 42.6
     - 0.5955
     - 0.7448
     - 30.1, 35.3
   * - separate
     - 10, 41
     - ss
     - 49.9
     - 0.6079
     - 0.7725
     - 36.0, 41.7
   * - separate
     - 10, 41
     - ff
     - 38.7
     - 0.5830
     - 0.7176
     - 24.9, 29.3
   * - shared
     - 10, 40
     - tt
     - 17.6
     - 0.6042
     - 0.7557
     - 11.1, 13.5
   * - shared
     - 10, 40
     - ss
     - 20.7
     - 0.6170
     - 0.7840
     - 14.0, 17.0
   * - shared
     - 10, 40
     - ff
     - 20.5
     - 0.5913
     - 0.7279
     - 8.8, 10.7
   * - shared
     - 13, 54
     - tt
     - 17.3
     - 0.4470
     - 0.5591
     - 11.4, 13.9
   * - shared
     - 13, 54
     - ss
     - 19.7
     - 0.4565
     - 0.5801
     - 14.3, 17.4
   * - shared
     - 13, 54
     - ff
     - 22.2
     - 0.4375
     - 0.5385
     - 9.0, 11.0

The separate-source core of 13 and 55 units reads 41.5, 46.4 and
40.4 ppm/°C at tt, ss and ff. At ss the element voltage at 125 °C is about
10 mV higher than at tt, so the junction carries a larger share.

Deep n-well plan
----------------

One shared-source unit measures 2.87 um by 10.57 um (see Testbenches).
Units are placed in a row at a pitch of 3.14 um (diffusion spacing
0.27 um), and a unit never shares a diffusion with another. The plan uses
the widths and rules below, and the deep n-well edge lies 2.26 um outside
the units, the sum of the first four.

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

A well of 12 unit positions in one row (the row plan) is then 41.93 um by
15.09 um of deep n-well. The array has four wells in one row, in the order
D2, X, X, D2. D2 has 12 units in each of its wells. X holds the 3 units of D1
and 21 dummies, 2 units in one well and 1 in the other, placed so that their
centroid falls on the centre of the row. With 6.3 um between wells the row
is 186.6 um long. The stacked plan keeps the same four wells but stacks the
12 positions of each in two rows of 6, 0.27 um apart, which also clears the
poly and metal1 at the unit ends. Its array is 111.3 um by 25.9 um.

.. list-table:: Deep n-well per node for the shared-source unit, run at commit d7fe234 with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Plan
     - Node
     - Wells (um)
     - Area (um²)
     - Perimeter (um)
   * - row
     - X and D2, each
     - two of 41.93 × 15.09
     - 1265.4
     - 228.08
   * - smaller
     - X
     - two of 29.37 × 15.09 (8 positions each)
     - 886.4
     - 177.84
   * - stacked
     - X and D2, each
     - two of 23.09 × 25.93 (two rows of 6)
     - 1197.4
     - 196.08

In the smaller plan D2 is as in the row plan. DW1 and DW2 of the
schematic take the stacked plan, 1197.45 um² and 196.08 um on each of X and
the D2 node, because with the row plan the schematic's VREF at 125 °C moves
by 0.52 mV with the diodes, over the 0.5 mV that the architecture allows,
against 0.46 mV with the stacked plan (*Design review*, runs on the bandgap
schematic). The leakage was simulated in the chosen shared-source core
with a ps2dn diode of the node totals on X and on the D2 node, at the
reverse bias of the node.

.. list-table:: ps2dn leakage at 125 °C and its effect on VREF in the shared-source core, run at commit d7fe234 with ``make -C study/dtmos_element``
   :header-rows: 1

   * - Corner
     - Plan
     - X (nA)
     - D2 node (nA)
     - D2 / X
     - VREF change at 125 °C (mV)
     - Box coefficient without, with (ppm/°C)
   * - tt
     - row
     - 12.56
     - 12.41
     - 0.988
     - -1.75
     - 17.6, 35.1
   * - tt
     - smaller
     - 9.64
     - 12.41
     - 1.29
     - +0.02
     - 17.6, 17.4
   * - tt
     - stacked
     - 10.97
     - 10.84
     - 0.988
     - -1.53
     - 17.6, 32.9
   * - ss
     - row
     - 12.57
     - 12.45
     - 0.990
     - -1.69
     - 20.7, 33.2
   * - ss
     - smaller
     - 9.64
     - 12.45
     - 1.29
     - +0.05
     - 20.7, 20.7
   * - ss
     - stacked
     - 10.98
     - 10.87
     - 0.990
     - -1.48
     - 20.7, 31.1
   * - ff
     - row
     - 12.55
     - 12.36
     - 0.985
     - -1.82
     - 20.5, 39.0
   * - ff
     - smaller
     - 9.63
     - 12.36
     - 1.28
     - -0.01
     - 20.5, 20.6
   * - ff
     - stacked
     - 10.96
     - 10.80
     - 0.985
     - -1.58
     - 20.5, 36.7

The leakage is the same at every corner, and each node loses about 1.8 % of
the branch current (0.709 uA at 125 °C at tt). Equal wells cancel the
leakage in the difference voltage, since D1 and D2 lose the same current,
but the element current falls by the leakage, so V(X) drops and the
V(X) / R1 share of the branch current with it. A larger leakage on the D2
node than on X raises the current in R0 and offsets this. A first-order
balance gives D2 / X = 1 + R0 / (R1 + S / I), with S the slope per e-fold
(41 mV at 125 °C) and I the element current, which is about 1.2 for these
values and agrees with the smaller plan. The stacked plan has 5 % less area
and 14 % less perimeter per node than the row plan, so it leaks 13 % less
and moves VREF by -1.53 mV instead of -1.75 mV.

The row plan moves VREF in this ideal core by 3.5 times the 0.5 mV that
the architecture allows for the ps2dn diodes. In the schematic the same
wells move it by 0.52 mV and the stacked wells by 0.46 mV. The study does
not explain the gap between the ideal core and the schematic, which was
already there with the separate-source unit (1.54 mV against 0.45 mV).

Choice
------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - N
     - 8
   * - unit
     - nfet_01v8, two fingers of w = 10 um and l = 1 um around one shared
       source, drains outside (w = 20 um, nf = 2, as = 2.9 um², ps = 20.58 um,
       ad = 5.8 um², pd = 41.16 um)
   * - D1, D2
     - 3 and 24 units
   * - D1 current
     - 0.11 uA per unit at 27 °C (0.756 uA per branch)
   * - R0, R1 = R2
     - 10 and 40 units of 19.0 kOhm
   * - box coefficient, ideal amplifier
     - 17.6 ppm/°C at tt, 20.7 at ss, 20.5 at ff
   * - deep n-well per node (DW1, DW2)
     - 1197.45 um² and 196.08 um, stacked plan

N = 8 keeps the difference voltage near 63 mV at 27 °C, so that an
amplifier offset of 0.45 mV is 0.7 % of it, with D2 at 24 units. N = 12
would need 36 units for a gain of 19 % in the difference voltage. The
difference and its curvature change little between 0.05 and 0.2 uA per
unit, so the current is set by the branch current of about 0.75 uA that
keeps R1 and R2 near 0.76 MOhm. D1 of 3 units keeps the density near
0.11 uA per unit. A unit of one w = 10 um finger gives the same difference
at half the current per unit, so it needs twice the units, dummies and
connections for the same current. The shared-source unit keeps w = 20 um
per unit and cuts the source junction to 0.29 of the separate-source unit,
which lowers the best tt coefficient of the ideal core from 42.6 to
17.6 ppm/°C at R0 of 10 units. The schematic, with the M3 share, reaches
its best at R1 / R0 of 3.92 rather than 4.0, with R0 of 10 units and a bank
of 5 parallel units (*Bandgap reference*). The deep n-wells have equal area
and perimeter on X and on the D2 node, as the architecture requires, in the
stacked plan, which is shorter than the row plan and leaks 13 % less. In
the ideal core the smaller plan would hold the ps2dn shift at 125 °C within
0.05 mV at every corner.

Not run
-------

Mismatch, the real amplifier and mirrors, the start-up devices, the
resistor corners and the sf and fs sections were not simulated. Only tt was
searched for R1 / R0, in whole units, so no trim step finer than one unit
was tried. The hand calculation covers the source junction at 125 °C and tt
only. The junction sizes of the units come from the drawn diffusion, not
from an extraction. The well plans are a calculation from one drawn unit,
the 0.27 um between the rows of the stacked plan was not checked by DRC, and
the array itself, its taps and its routing are left to the element
generator. The ps2dn capacitance and the vertical NPN of each unit were not
studied.
