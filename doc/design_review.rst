Design review
=============

Snerra is a Magic Tcl library of SKY130 layout primitives and two blocks built
from it, a current-summing bandgap with DTMOS reference elements and a
relaxation oscillator biased from the bandgap current. The bandgap follows the
topology of *Radiation hard analog circuits for ALICE ITS upgrade*, section 2.1.
Before any design work the plan was checked against the customer's requirements
in two rounds, by reading and by hand calculation from the kit's model files.
Each finding changed the plan, and no requirement was eased. Apart from one
simulation of the first-order loop with an ideal amplifier, which chose the
DTMOS element (finding 2), nothing in that review was simulated. Findings 10 to
14 come from the second round, after the move to the nfet element.

At present the five layout primitives exist, and their test cells
``prim_guardring``, ``prim_ccpair``, ``prim_mirror``, ``prim_resarray`` and
``prim_caparray`` are signed off for DRC, LVS, extraction and their four
specification rows in ``signoff/primitives.toml``. The bandgap and the
oscillator are not built, and their tests are planned with the part they
belong to and listed in ``signoff/pending`` until then. Findings 1, 10 and 17
have set the sizes of two test cells. ``prim_ccpair`` is a pfet_01v8_lvt pair
of 1,000 um² per side, drawn as eight fingers of w = 25 um and l = 5 um per
side in ABBA over BAAB with one dummy finger at each row end. ``prim_mirror``
has pfet_01v8_lvt units of 240 um², each two fingers of w = 12 um and
l = 10 um, in the ratio 1 : 1 : 4 with separate sources to which the bandgap
can add its source resistors.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 24 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1\. VREF mismatch two to three times the limit
     - With the first sizes the dc bench at tt would read 2.5 to 3 % against
       1 %. The 10/4 um lvt pair adds 1.5 to 1.9 % (2.4 mV offset sigma at a
       gain of 3.75 to 4.8), the 0.35 um xhigh_po resistors about 1.8 % and the
       w = 4, l = 8 um mirrors 1.35 %.
     - High
     - Resistors of several hundred um² each, an input pair near 400 um² per
       side and mirrors of at least 240 um², with a budget table in the plan
       that adds up to about 0.9 %.
     - The pair and mirror sizes are in ``prim_ccpair`` and ``prim_mirror``
       now. The mismatch figure is planned with the bandgap, as the vref_sigma
       row with 30 mismatch samples at tt and a 300-sample study that varies
       one mismatch group at a time against the budget table.
   * - 2\. DTMOS difference voltage not PTAT
     - The pfet element's slope of 75, 83 and 109 mV/decade at -40, 27 and
       125 °C gives 67.7, 74.9 and 98.4 mV for N = 8, where a PTAT voltage
       would be 58.2 mV at -40 °C. R1/R0 = 7.5 drifts by several hundred
       ppm/°C and the best single ratio still leaves about 180 ppm/°C, so the
       tempco row could not pass and the PTAT-ratio fault would have no passing
       row to break.
     - High
     - The element is an nfet_01v8 DTMOS in isolated p-well at about 40 nA per
       w = 20 um, l = 1 um unit. In the ideal-amplifier simulation its best
       first-order coefficient was 33 to 41 ppm/°C, against about 400 ppm/°C
       for the pfet element.
       R0, N and R3 are sized from the simulated difference voltage, with a
       curvature correction current if a linear sum cannot reach 60 ppm/°C.
     - Planned with the bandgap. The DTMOS element study compares the
       simulated slope with a hand calculation, and the tempco row holds the
       result at tt for 1.62, 1.8 and 1.98 V.
   * - 3\. No amplifier headroom at ss_cold
     - At ss, -40 °C and 1.62 V the lvt pair needs its common source at 1.64
       to 1.72 V (threshold 0.69 V, V(X) 0.8 V), above the supply. A pfet_01v8
       mirror of w = 4, l = 8 um needs about 1.45 V of gate drive there, which
       puts ``vg`` near 0.17 V with the folded-cascode output in triode.
     - High
     - The nfet element brings V(X) to about 0.37 V at -40 °C and leaves the
       tail more than 0.3 V. Lvt mirrors put ``vg`` near 0.8 V at ss_cold, and
       equal taps on R1 and R2 remain the fallback for the inputs.
     - Planned with the bandgap. The supply bench prints vds - vdsat of the
       tail, cascodes and output stage and ``vg`` at every corner, and the
       corner-crossing study adds slow and cold, fast and hot at low supply and
       passives crossed against transistors.
   * - 4\. Start-up current breaks line sensitivity
     - M3 was mirrored from the resistor-fed amplifier bias, and its 50 nA
       followed VDD and moved VREF by 150 to 170 kOhm times the current. That
       is 7.5 to 8.6 mV of offset and 4.2 to 7 mV/V over 1.62 to 1.98 V,
       against 5 mV/V.
     - High
     - M3 shares ``vg`` with M1 and adds a fixed share of the branch current.
       The seed current of the first fix was dropped after finding 12.
     - Planned with the bandgap. The line row runs at every corner and at -40,
       27 and 125 °C. One schematic run injects 10 nA at X and compares the
       shift of VREF with the hand figure of 1.3 to 1.6 mV per nA at 0.3 uA.
   * - 5\. Start-up fault may pass unseen
     - Without M3, V(X) - V(Y) at -40 °C is about 1 uV at 0.3 V and 0.5 mV at
       0.5 V, and the start depends only on the sign of the amplifier's
       systematic offset. Counting sign changes also misses a curve that
       touches zero, which is how a second crossing begins.
     - Medium
     - The crossing bench also prints the separation (the least V(X) - V(Y)
       between 5 % and 80 % of the operating current), held by a goal, and a
       touch counts as a crossing. A second fault entry removes M3 and must
       fail that goal. If the start-up row still passes without M3, that entry
       stays a listed miss and the design is left unchanged.
     - Planned with the bandgap. The two fault entries, and ``crossings.tcl``
       cases with a touching curve and with a curve that stays within 1 uV of
       zero over a range.
   * - 6\. Start-up time undefined on a 1 ms ramp
     - At tt on a 1 ms ramp VDD reaches 1.62 V at 900 us, when VREF is already
       within 0.9 mV of its target. A measure that subtracts t0 prints a
       negative time and one that waits for entry into the band prints the run
       length, and a working design would fail every 1 ms case.
     - Medium
     - Start-up time is the end of the last excursion outside ±1 % after t0.
       It is 0 when there is no excursion and the whole run after t0 when the
       trace ends outside the band.
     - Planned with the bandgap. Cases of ``settle.tcl`` for a trace settled
       before t0, a trace that leaves the band on its last sample and an empty
       or truncated file, which must fail, and the startup row at 1 ms.
   * - 7\. Oscillator resistor residual over its share
     - In the combined model library xhigh_po has tc1 of -1.47e-3 less 5e-7
       times the sheet resistance, or -2.47e-3/K at 2 kOhm/sq, not the
       -1.5e-3/K of the first plan. Paired with p+ diffusion it keeps about
       2.4e-6/K² of curvature (+2.3 % at 125 °C) and a first-order shift of
       ±45 ppm/K at the resistor corners, which drops the frequency by 2.6 % at
       ff_hot and brings the budget to 3.4 to 4.2 % against ±3 %.
     - Medium
     - The partner of xhigh_po is chosen by a temperature sweep of single
       resistors at the three resistor corners, high_po first for its smaller
       curvature, and the first-order term is tilted to centre the parabola.
       The budget is Rx ±1.6 %, delay ±0.6 %, supply ±0.4 % and coupling
       ±0.3 %. Studies use the combined library because the per-device model
       files give -1.47e-3/K.
     - The resistor temperature study compares tc1 and tc2 with the kit (see
       the section on it below). The osc_drift row in all 15 corner and
       temperature cases is planned with the oscillator.
   * - 8\. DTMOS junction areas lost in extraction
     - Sign-off simulates Magic's extraction, which takes as, ad, ps and pd
       from the drawn diffusion, while LVS compares only w and l. Units that
       share source diffusion move the D2 to D1 junction ratio away from N and
       change the element's temperature behaviour on the extracted netlist
       alone.
     - Medium
     - Each unit has its own unshared source diffusion, and the schematic
       carries the drawn as, ad, ps and pd.
     - Planned with the bandgap. The tempco figure on the schematic and on the
       extracted netlist must agree within 5 ppm/°C, and both are recorded in
       the bandgap datasheet.
   * - 9\. CI with an empty HOME
     - With HOME unset or empty, creating ``$HOME/.xschem`` writes into the
       root folder or fails, and xschem can exit without writing a netlist.
     - Low
     - ``.ci/run`` points HOME at a fresh folder when it is unset, empty or not
       writable, and creates ``$HOME/.xschem`` before ``make test``.
     - Covered now by the CI run with HOME unset. The Makefile also stops with
       an error when xschem leaves no netlist.
   * - 10\. Weak-inversion mirrors break the mismatch budget
     - At 0.3 uA a 240 um² lvt mirror is in weak inversion, where its 0.70 mV
       threshold sigma is 1.9 % of current, and an error in M2 reaches VREF
       with a gain near 1.65 because all of it lands in D1. The mirrors give
       about 3.4 % and R3 at 71 um² another 0.55 %, and vref_sigma would read
       1.2 to 3.5 %.
     - High
     - Matched source resistors dropping about 0.25 V under M1, M2 and M4
       bring gm/Id near 4 /V. R3 is at least 400 um², D1 may use several
       units, and the budget table is redone from gm/Id at the operating point.
     - ``prim_mirror`` has the 240 um² units and separate sources now. The
       mismatch figure is planned with the bandgap, as the vref_sigma row, the
       300-sample study by group and gm/Id of M1 and M2 printed by the supply
       bench.
   * - 11\. No phase margin in the loop
     - X sees about 0.26 MOhm and Y about 0.66 MOhm, each with 0.8 to 2.2 pF
       of input gate, which puts their poles between 110 and 770 kHz. With
       gm_a = 30 uS and 7 pF on ``vg`` the loop crosses near 550 kHz with about
       -27 ° of margin and oscillates.
     - High
     - Cc is sized from a loop-gain run. With degenerated mirrors, gm_a near
       10 uS and about 10 pF on ``vg``, the crossover falls near 60 kHz with at
       least 50 °.
     - Planned with the bandgap. The loop bench broken at ``vg`` on the
       extracted netlist at every corner, held by the locked row of at least
       45 °, and a small VDD step in the startup bench.
   * - 12\. Supply-dependent seed current
     - At 0.3 uA a current injected at X moves VREF by about 0.65 VREF / I, or
       1.3 to 1.6 mV per nA, nine times the first sizing. A 1 to 2 nA seed that
       changes by 30 % over the supply gives 1.1 to 2.7 mV/V, and an xhigh_po
       bias that rises 1.8 times over temperature costs about 15 ppm/°C.
     - Medium
     - No current that follows VDD enters X or Y. The kick device of finding
       14 carries no current once V(X) is above about 0.2 V.
     - Planned with the bandgap. The injection run with the corrected hand
       figure, the line row, and tempco with and without the start-up devices.
   * - 13\. Mirror mismatch cancels the offset share when cold
     - Below about 30 % of the operating current the mirrors are in weak
       inversion, and M1 and M2 differ by 3.5 % at one sigma at -40 °C, more
       than a 3 % share. A die below about -6 % crosses zero between 20 and
       60 nA and stays there with VREF near 0.1 V, which is 1 to 4 % of dies,
       and benches without mismatch do not see it.
     - High
     - The offset share is at least 3.5 sigma of that mismatch (about 12 %
       with 240 um² mirrors, with R0 and R3 resized), and the separation goal
       is set against the mirror term. Two locked rows hold the crossing count
       in each of 30 mismatch samples.
     - Planned with the bandgap. The crossing bench with 30 mismatch samples
       at tt for those two rows, and 300 start-ups at tt and at ss and -40 °C.
   * - 14\. Slow start on a 1 us ramp at ss_cold
     - With the deep n-well at VDD the ramp couples into every p-well island,
       eight on the D2 side against one at X, and leaves Y 80 to 200 mV above
       X. That holds ``vg`` at VDD for 10 to 20 us (decay about 4.4 us), and a
       small start-up current then needs 10 to 50 us more to move ``vg``
       across 5.5 to 12 pF, 20 to 70 us in all against 20 us.
     - High
     - A kick device pulls ``vg`` down with a few uA while V(X) is below about
       0.2 V and is fully off above it, and the ramp is made to couple equally
       into X and Y.
     - Planned with the bandgap. The startup row at ss_cold on the 1 us ramp,
       and a schematic study with the kit's pw2dn junction on each island,
       because the extracted netlist has about a quarter of that capacitance
       and no junction. The study must be redone for the deep n-well tie of
       case 1 below.

No failing case could be shown for the supply current, the loop polarity, the
CI time on two cores, the island leakage at 125 °C (about 0.1 nA per island
against at least 13 nA per D2 unit) or the DRC and LVS of the islands.

Second review of the plan, cases from reading
---------------------------------------------

A later reading of the changed plan found two cases that no row of the
specification would catch. Nothing was simulated for either, because the
bandgap and the oscillator do not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 14 40 26 20

   * - Case
     - Failing case
     - Rule
     - Status
   * - 1\. Vertical NPN in each DTMOS unit
     - With the deep n-well at VDD, each DTMOS unit is also a vertical NPN with
       the n+ source at 0 V as emitter, the p-well at V(X) as base and the deep
       n-well as collector, and neither the schematic nor the extracted netlist
       contains it. If the p-well to source junction carries 20 % of the
       element current at 125 °C, V(X) on silicon is about 8 mV above the
       simulation and VREF moves by about as much, against about 6 mV for the
       whole 60 ppm/°C limit.
     - The deep n-well of each element is tied to that element's p-well node,
       with D1 and D2 in separate deep n-wells. The benches include the deep
       n-well to substrate junction.
     - Not built yet, listed in ``signoff/pending`` as
       ``bandgap:case:dnw_npn``.
   * - 2\. Oscillator lock-up at power-on
     - During power-up IREF is about 1 % of its final value, which makes Vth
       about 5 mV with both capacitors near 0 V. Comparator offset can drive
       both comparator outputs high, so both outputs of a NOR SR latch go low
       and both discharge switches turn off. Both capacitors then charge above
       Vth, and with the comparators about 100 times slower on the small bias,
       CLK may never toggle. No row asks CLK to start from a supply ramp, and a
       bench started from initial conditions would pass osc_drift.
     - One latch input has priority, so that one capacitor is always being
       discharged. Every osc transient starts with VDD ramping from 0 V and no
       initial conditions, and the run fails if CLK does not toggle.
     - Not built yet, listed in ``signoff/pending`` as
       ``refclk:case:osc_lockup``.

Case 1 replaces the plan's tie of the deep n-well to VDD. The supply-ramp
coupling of finding 14 entered through the deep n-well at VDD, so the
ramp-coupling study, and with it the equal coupling into X and Y, must be
redone for the new tie.

Resistor temperature study against the plan
-------------------------------------------

The study of findings 7 and 16 (*Resistor temperature study*) was run with
the combined model library on single resistors at the three resistor
corners. It confirms that xhigh_po is flat in ngspice and that high_po,
generic poly and the diffusion resistors get the coefficients written in the
kit. Three of the plan's figures differ from it.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Figure
     - Plan
     - Study
   * - tc2 of p+ diffusion
     - +5.9e-6/K²
     - +2.20e-6/K², as the kit's model file writes it
   * - tc1 and tc2 of high_po
     - +0.50e-3/K, +1.2e-6/K²
     - +0.468e-3/K and +1.13e-6/K² for the whole resistor at w = 0.69 um
       and l = 10 um. The plan's figures are those of the body, and the
       head has no coefficient, so the value depends on the drawn length.
   * - two-resistor deck of finding 16
     - +13.4 % and -19.6 % at -40 and 125 °C
     - +17.78 % and -21.61 % with the kit's body model. The plan's figures
       match tc1 = -2.0e-3/K with no tc2.

With one fixed first-order cancellation the high_po residual of the
oscillator's Ic / Vth stays within 0 and -1.03 % of its 27 °C value at every
resistor corner, inside the ±1.6 % share of Rx and the PTAT share. None of
the differences changes a decision of the plan. The oscillator's PTAT share
is to be sized from the fitted tc1 of the drawn Rx rather than from the
plan's figure.

Two facts from the primitives bear on the bandgap. ``prim_resarray`` draws
R3 as 10 units of 271 um² of body in all, below the 400 um² of finding 10,
so the bandgap's R3 must be wider or longer than in the test cell. The mirror
bench shows an output error of 1.3 to 2.5 % for a diode-connected input with
the outputs at 0.4 V, from channel-length modulation, against 0.0003 % with
equal drain voltages, so the bandgap keeps its mirror drains near one
voltage.
