Resistor temperature study
==========================

In ngspice with the kit's combined model library, a high_po resistor of
w = 0.69 um and l = 10 um has tc1 = +0.468e-3/K and tc2 = +1.13e-6/K² about
27 °C. The values at the low, nominal and high resistor corners differ by less
than 0.002e-3/K in tc1 and 0.004e-6/K² in tc2. After one fixed first-order
cancellation with the nominal tc1, the oscillator's Ic / Vth stays within 0 and
-1.03 % of its 27 °C value from -40 to 125 °C at every corner. With the
cancellation tilted to +0.499e-3/K it stays within +0.02 and -0.74 %. Both fit
the ±1.6 % that the oscillator's budget gives Rx and the PTAT share.

xhigh_po changes by -0.016 % at -40 °C and -0.10 % at 125 °C, and this small
change comes from its heads alone. Its body, whose value is an equation of its
own voltage, gets none of the model's coefficient (about -2.46e-3/K). A
two-resistor deck shows the cause directly. The generic poly, p+ diffusion and
n+ diffusion resistors get the coefficients written in the kit unchanged.

Two values in the architecture, section Resistor temperature models, differ
from what ngspice does. The p+ diffusion tc2 is +2.20e-6/K², not +5.9e-6/K².
The high_po figures there (+0.50e-3/K and +1.2e-6/K²) are those of the body
model, and the whole resistor has less because its head resistance has no
coefficient.

Every figure below was run at commit a50c5d4 with
``make -C study/resistor_temperature``, which runs the decks into
``build/study/resistor_temperature/`` and prints the tables.

Testbench
---------

Each resistor is a single kit subcircuit with 0.1 V across it, swept by a DC
temperature sweep from -40 to 125 °C in 1 °C steps (166 points). The
resistance is the applied voltage divided by the current.

.. list-table::
   :header-rows: 1

   * - Type
     - Subcircuit
     - Size
     - Bias
   * - xhigh_po
     - sky130_fd_pr__res_xhigh_po
     - w = 0.69 um, l = 10 um
     - 0.1 V to 0 V, substrate at 0 V
   * - high_po
     - sky130_fd_pr__res_high_po
     - w = 0.69 um, l = 10 um
     - 0.1 V to 0 V, substrate at 0 V
   * - generic poly
     - sky130_fd_pr__res_generic_po
     - w = 0.69 um, l = 10 um
     - 0.1 V to 0 V
   * - p+ diffusion
     - sky130_fd_pr__res_generic_pd
     - w = 1 um, l = 20 um
     - 0.6 V to 0.5 V, n-well at 1.8 V
   * - n+ diffusion
     - sky130_fd_pr__res_generic_nd
     - w = 1 um, l = 20 um
     - 0.6 V to 0.5 V, p-well at 0 V

The terminal currents of the two diffusion resistors are up to 4.3 % off the
current in their body resistor and do not balance, although the well draws
only picoamperes. The likely cause is the series resistance of the kit's
junction diodes on their terminals, which is 9e-10 in the model. The deck
therefore reads the current in the body resistor and prints the terminal
error. Both ends of every poly resistor carry
the same current within 2e-13.

Resistor corners
----------------

The combined library ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
selects the resistor corner by its ``.lib`` section, and each section includes
one parameter file of ``continuous/``. The sections tt, ss, ff, sf and fs
include ``parameters_res_nom.spice``, ll and lh include
``parameters_res_low.spice``, and hh and hl include
``parameters_res_high.spice``. The second letter of ll, lh, hh and hl selects
the capacitor file. Each parameter is written as the nominal value plus
``corner_factor`` times the corner's offset, and every section sets
``corner_factor = 1``. The ``rescap/res_*`` files that the same sections
include set older parameters (rp1, rdp, rdn) that the models of these five
resistors do not read. The study uses the sections below, which all have tt
transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Section
     - Parameter file
     - xhigh_po rs (Ohm/sq)
     - high_po rs (Ohm/sq)
     - poly head factor
     - generic poly, p+, n+ (Ohm/sq)
   * - low
     - ll
     - continuous/parameters_res_low.spice
     - 1700
     - 277
     - 0.875
     - 42.1, 166, 108
   * - nominal
     - tt
     - continuous/parameters_res_nom.spice
     - 2000
     - 325
     - 1.0
     - 48.2, 197, 120
   * - high
     - hh
     - continuous/parameters_res_high.spice
     - 2300
     - 370
     - 1.125
     - 55.6, 228, 132

Fitted coefficients
-------------------

R(T) = R(27)·(1 + tc1·dT + tc2·dT²) with dT = T - 27 °C is fitted by least
squares to all 166 points of each sweep. Every sweep is a quadratic to within
0.003 ppm. The kit column evaluates the kit's model equations in closed form for the
same sizes, as ngspice reads them, and agrees with the fit to the last digit
shown. R(27) agrees within 0.3 Ohm, which is the voltage term of xhigh_po.

.. list-table:: Fitted coefficients about 27 °C, run at commit a50c5d4 with ``make -C study/resistor_temperature``
   :header-rows: 1

   * - Type
     - Corner
     - R(27) (Ohm)
     - tc1 fitted (1e-3/K)
     - tc2 fitted (1e-6/K²)
     - tc1, tc2 from the kit in closed form
   * - xhigh_po
     - low
     - 26815.9
     - -0.0029
     - -0.078
     - -0.0029, -0.078
   * - xhigh_po
     - nominal
     - 31542.7
     - -0.0028
     - -0.076
     - -0.0028, -0.076
   * - xhigh_po
     - high
     - 36269.5
     - -0.0028
     - -0.074
     - -0.0028, -0.074
   * - high_po
     - low
     - 4471.5
     - +0.4668
     - +1.1240
     - +0.4668, +1.1240
   * - high_po
     - nominal
     - 5235.5
     - +0.4678
     - +1.1263
     - +0.4678, +1.1263
   * - high_po
     - high
     - 5954.9
     - +0.4682
     - +1.1274
     - +0.4682, +1.1274
   * - generic poly
     - every corner
     - 664.0, 760.3, 877.0
     - +0.8916
     - +0.8443
     - +0.8916, +0.8443
   * - p+ diffusion
     - every corner
     - 3306.8, 3924.3, 4541.8
     - +1.2590
     - +2.2040
     - +1.2590, +2.2040
   * - n+ diffusion
     - every corner
     - 2123.9, 2359.9, 2595.9
     - +1.4220
     - +0.6569
     - +1.4220, +0.6569

The values written in the kit are in
``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice``.

.. list-table:: Coefficients written in the kit
   :header-rows: 1

   * - Type
     - Lines
     - Expression
     - Reference temperature
   * - xhigh_po body
     - 195
     - ``.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25``
       (tc1 = -2.32e-3, -2.47e-3 and -2.62e-3 at the low, nominal and high
       corner)
     - 25 °C
   * - xhigh_po heads
     - 197
     - ``.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25``
     - 25 °C
   * - high_po body
     - 235, 79, 80
     - ``+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30``
       with ``.param tc1sky130_fd_pr__res_generic_pobody= 0.514e-3`` and
       ``.param tc2sky130_fd_pr__res_generic_pobody= 0.122e-5``
     - 30 °C
   * - high_po head
     - 230, 231
     - ``.model rhead_model r`` with ``rsh`` only, no coefficient
     -
   * - generic poly
     - 263, 42, 43
     - ``.param w = 1 l = 0 r = 0 tc1 = {tc1rsgpu} tc2 = {tc2rsgpu}`` with
       ``.param tc1rsgpu= 8.916e-4`` and ``.param tc2rsgpu= 8.443e-7``
     - 27 °C (ngspice default)
   * - p+ diffusion
     - 111, 32, 33
     - ``.model rpdiff r tc1 = {tc1rsp} tc2 = {tc2rsp} ... tref = 30`` with
       ``.param tc1rsp= 1.259e-3`` and ``.param tc2rsp= 2.204e-6``
     - 30 °C written, 27 °C used
   * - n+ diffusion
     - 110, 30, 31
     - ``.model rndiff r tc1 = {tc1rsn} tc2 = {tc2rsn} ... tref = 30`` with
       ``.param tc1rsn= 1.422E-03`` and ``.param tc2rsn= 6.569e-7``
     - 30 °C written, 27 °C used

ngspice does not know ``tref`` on a resistor model. It warns "unrecognized
parameter (tref) - ignored" and keeps tnom = 27 °C, so the diffusion
coefficients act about 27 °C and the fit returns them unchanged. About 30 °C,
as written, they would be +1.2505e-3/K and +2.212e-6/K² (p+) and +1.4241e-3/K
and +0.660e-6/K² (n+) about 27 °C. The difference is below 2 %.

The high_po head (409 Ohm at the nominal corner) is 7.8 % of the resistor at
l = 10 um and has no coefficient, so the fitted tc1 and tc2 are below the body's
+0.507e-3/K and +1.22e-6/K² about 27 °C. A longer resistor comes closer to the
body values, so the PTAT share of the oscillator must be sized for the drawn
length of Rx. The head factor and the body sheet resistance move in nearly the
same proportion at the corners, which keeps tc1 within 0.0014e-3/K.

Flat xhigh_po
-------------

ngspice applies a model's tc1 and tc2 only to a resistor whose value is not an
equation. The xhigh_po body (line 191 of the same file) has the value
``r = {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))* ...}``, so its
``resbody`` coefficient is dropped. The deck ``equation.spice`` puts the kit's
``resbody`` model, at the nominal corner, on two 100 kOhm resistors. One has a
plain value, and the other has the value ``{100k*(1+1e-9*abs(v(equation)))}``,
whose voltage term changes it by at most 1e-10.

.. list-table:: Two resistors with the xhigh_po body model, run at commit a50c5d4 with ``make -C study/resistor_temperature``
   :header-rows: 1

   * - Resistor
     - -40 °C (Ohm)
     - 27 °C (Ohm)
     - 125 °C (Ohm)
     - Change at -40 and 125 °C
   * - plain value
     - 117195.8
     - 99507.1
     - 78000.0
     - +17.78 %, -21.61 %
   * - value with a voltage term
     - 100000.0
     - 100000.0
     - 100000.0
     - 0, 0

The plain resistor follows tc1 = -2.47e-3/K and tc2 = 2.7e-6/K² about 25 °C.
The design review, finding 16, gives +13.4 % and -19.6 % for the same
deck, which is what tc1 = -2.0e-3/K without tc2 gives about 27 °C. The kit's
model gives the figures above.

Oscillator residual
-------------------

The oscillator's Ic / Vth is k / Rx with a PTAT share in Ic. With an ideal
PTAT share that makes Ic rise as 1 + a·dT, the residual against 27 °C is
(1 + a·dT)·R(27) / R(T) - 1, taken here on the high_po sweeps above. Three
choices of a are compared. The nominal column uses one fixed a, the tc1 fitted
at the nominal corner (+0.4678e-3/K), at every corner. The own column uses each
corner's own fitted tc1. The tilted column uses one fixed a of +0.4990e-3/K,
chosen at the nominal corner to give the smallest largest deviation.

.. list-table:: Residual of Ic / Vth from -40 to 125 °C against 27 °C (%), run at commit a50c5d4 with ``make -C study/resistor_temperature``
   :header-rows: 1

   * - Corner
     - Nominal a, max
     - Nominal a, min
     - Own tc1, max
     - Own tc1, min
     - Tilted a, max
     - Tilted a, min
   * - low
     - 0.000
     - -1.013
     - 0.000
     - -1.022
     - +0.023
     - -0.740
   * - nominal
     - 0.000
     - -1.024
     - 0.000
     - -1.024
     - +0.022
     - -0.734
   * - high
     - 0.000
     - -1.029
     - 0.000
     - -1.025
     - +0.021
     - -0.739

The corner shift of tc1 moves the residual by 0.01 % at most, and the
curvature of tc2 is the whole residual. It reaches -1.03 % at 125 °C when tc1
is cancelled at its fitted value and -0.74 % with the tilt, so either choice leaves at
least 0.57 % of the ±1.6 % for the PTAT share's own error. The residual is zero
at 27 °C by definition, so no tilt can centre it around zero. The ±0.4 % of
the architecture is the half-span of the tilted case, which reads +0.02 to
-0.74 % against 27 °C.

If the rest of Ic is a temperature-independent reference share, a PTAT share
proportional to absolute temperature gives a = s / 300.15 K, where s is its
fraction of Ic at 27 °C. The ratio of PTAT current to reference current is then
0.163 for the nominal a and 0.176 for the tilted a. The plan's ratio of about
0.18 corresponds to the tilted a.

Not run
-------

No plot was made. The study ran only tt transistors. The sections ss and ff
also move ``sw_polycd``, which changes the body width of high_po by 11 nm and
of generic poly by 22 nm, and so their resistance, and were not run. Other widths and lengths, mismatch
samples, the hv diffusion resistors and the voltage coefficients were not
simulated. The residual covers the resistor and an ideal PTAT share only. The
reference current's own temperature behaviour, the comparator delay and the
supply are not in it, and the osc_drift row on the built oscillator remains
the test.
