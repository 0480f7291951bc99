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

The five layout primitives exist, and their test cells ``prim_guardring``,
``prim_ccpair``, ``prim_mirror``, ``prim_resarray`` and ``prim_caparray``
are signed off for DRC, LVS, extraction and their four specification rows
in ``signoff/primitives.toml``. The bandgap exists as a schematic
(``xschem/bandgap.sch``, described in *Bandgap reference*), which
``signoff/bandgap.toml`` holds to the tempco, line, supply, mismatch and
loop rows at every corner. Its layout, its start-up and crossing benches
and the oscillator are not built, and their tests are listed in
``signoff/pending`` until they are. Findings 1, 10 and 17 have set the
sizes of two test cells. ``prim_ccpair`` is a pfet_01v8_lvt pair of
1,000 um² per side, drawn as eight fingers of w = 25 um and l = 5 um per
side in ABBA over BAAB with one dummy finger at each row end.
``prim_mirror`` has pfet_01v8_lvt units of 240 um², each two fingers of
w = 12 um and l = 10 um, in the ratio 1 : 1 : 4 with separate sources to
which the bandgap adds its source resistors.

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
     - Done on the schematic. The M3 fault fails crossings_mismatch_max (15
       of 30 samples over one crossing) and the separation row that carries
       the goal of 1.75 mV, and ``crossings.tcl`` has cases with a touching
       curve and with a curve that stays within 1 uV of zero from 2 to 50 nA.
       Without M3 the start-up row still passes (9.08 us at worst at -40 °C),
       a listed miss (*Start-up and crossing study*).
   * - 6\. Start-up time undefined on a 1 ms ramp
     - At tt on a 1 ms ramp VDD reaches 1.62 V at 900 us, when VREF is already
       within 0.9 mV of its target. A measure that subtracts t0 prints a
       negative time and one that waits for entry into the band prints the run
       length, and a working design would fail every 1 ms case.
     - Medium
     - Start-up time is the end of the last excursion outside ±1 % after t0.
       It is 0 when there is no excursion and the whole run after t0 when the
       trace ends outside the band.
     - Done on the schematic. ``settle.tcl`` has cases for a trace settled
       before t0, a trace that leaves the band on its last sample and an empty
       or truncated file, which must fail. The startup row reads 0 on every
       1 ms run.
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
     - Done for ``prim_dtmos``. Every active finger of the extracted cell
       carries the drawn as, ad, ps and pd (``check/junctions.tcl``), and its
       difference voltage at the bandgap's currents agrees with the
       schematic's within 0.005 mV at tt, ss_cold and ff_hot (*Snerra layout
       primitives*, snerra::dtmos and Test cells). The tempco comparison
       within 5 ppm/°C waits for the bandgap layout.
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
     - Done on the schematic. One crossing in each of the 30 samples, with a
       least separation of 3.88 mV. Degenerated by their source resistors,
       M1 and M2 differ by about 1.3 % at one sigma at 40 nA and -40 °C, so
       the 12.5 % share is about ten sigma. In 300 start-ups with mismatch at
       tt and at ss_cold, -40 °C, every run settled at its operating point,
       with M3 and without it.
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
     - Done on the schematic. The startup row reads 8.06 us at ss_cold and
       -40 °C on the 1 us ramp. The study redone for the deep n-well tie with
       the ps2dn junctions finds Y up to 304 mV above X at the end of the
       ramp, from the input pair's gate current into unequal branches rather
       than from unequal coupling, and ``vg`` off VDD 0.15 us after the ramp
       (*Start-up and crossing study*).

   * - 15\. Deep n-well leakage at 125 °C
     - With the deep n-well of each element tied to its own node, the ps2dn
       junction leaks about 1.6 pA/um² and 46 pA/um at 125 °C. Unequal wells
       on X and on the D2 node move the difference voltage, and a design at
       41 ppm/°C could read 63 ppm/°C on silicon. Magic extracts the deep
       n-well only as capacitance, so the extracted netlist cannot show it.
     - Medium
     - Equal deep n-well area and perimeter on X and on the D2 node, with the
       kit's ps2dn diode of the drawn size on each node in the schematic.
     - The schematic carries DW1 and DW2 of 1212.69 um² and 197.4 um each,
       the drawn deep n-wells of each node in ``prim_dtmos`` (two wells of
       two rows of six units). With and without them, VREF at 125 °C at tt
       differs by -0.459 mV against 0.5 mV (run 3 of the review study, its
       wells target run at commit 7bb2bb8).
   * - 16\. xhigh_po flat over temperature
     - ngspice applies no tc1 or tc2 to xhigh_po, whose body has a
       voltage-dependent value. A core tuned to 36 ppm/°C on a flat xhigh_po
       reads 188 ppm/°C with the intended coefficient.
     - High
     - Every resistor of the bandgap and the oscillator is high_po.
     - The resistor temperature study (see below), and every resistor of
       ``xschem/bandgap.sch`` is high_po of w = 0.69 um or, in the amplifier
       bias, 0.35 um. The tempco row holds the result.
   * - 17\. VREF mismatch budget no longer closes
     - An input offset reaches VREF with a gain near 5.7, and a 400 um² pair
       gives 0.66 % of VREF alone, about 1.0 % in all.
     - High
     - An input pair of 1,000 um² per side, source resistors on the folding
       and load devices, and a budget recomputed from simulated gains one
       group at a time.
     - The vref_sigma row reads 0.63 % over 30 samples. The 300-sample run by
       group gives 0.68 % in all, with a simulated gain of 6.5 (see the runs
       below).
   * - 18\. Area stretch out of reach
     - The resistors, deep n-wells and gates take about 11,000 um² before the
       amplifier, CC, dummies, rings and routing.
     - Low
     - None to the design. The area is printed against the stretch row.
     - Not measured until the layout exists. The schematic holds 231 high_po
       units of w = 0.69 um (about 6,300 um² of body) and 87 of w = 0.35 um.
   * - 19\. Stale PTAT-ratio fault
     - D2 drawn as 4 of 24 units makes a different circuit, not a ratio off
       by two.
     - Low
     - The patch draws D2 as 12 of its 24 units.
     - Done on the schematic. The fault entry reads 582.7 to 584.1 ppm/°C at
       tt, against 60 ppm/°C.
   * - 20\. IREF too large for the oscillator
     - A copy of the output branch is 3 to 6 uA, over the oscillator's
       10 uA budget.
     - Low
     - IREF is one M1-sized unit with its own source resistor.
     - MI in the schematic, two units of w = 12 um and l = 10 um on 18
       source resistor units. The dc bench reads 0.81 uA at tt into 0.6 V.
   * - 21\. Source junction bends VREF down above 75 °C
     - With its own source diffusion, each 20 um unit's forward-biased
       source junction carries 30 % of D1's current and 35 % of D2's at
       125 °C. Its emission coefficient (1.29) is above the element's slope
       factor (about 1.21), so it shunts the low-density D2 harder. VREF fell
       by 6 mV from 75 to 125 °C, 52.9 ppm/°C at tt and 46 to 72 ppm/°C at
       ss, ff, sf and fs.
     - High
     - Each unit is two fingers of w = 10 um around one shared source, and
       R1 / R0 is trimmed again at tt with a trim step of at most 0.5 %.
     - The element study gives the junction at 0.29 of the old unit and
       shares of 11.1 % and 13.5 % at 125 °C, matched by a hand calculation
       from the kit's parameters. The schematic reads 24.6 ppm/°C at tt,
       held by a goal of 30 ppm/°C, and 25 to 32 ppm/°C at ss, ff, sf and fs
       (see the shared-source change below). Magic's extraction of
       ``prim_dtmos`` gives every active finger as = 1.45 um² and
       ps = 10.29 um, half of the drawn shared source, so no finger has
       as = 0.
   * - 22\. Removing M3 does not fail start-up
     - With the nominal models the kick device still starts the loop without
       M3 at every corner at -40 °C, and VREF settles 1.0 to 1.9 % lower.
     - High
     - The M3 fault must fail the crossings_mismatch rows and the separation
       goal. The kick device gets its own fault, which must fail the start-up
       row at -40 °C. The crossing bench counts crossings above 10 pA only.
     - Done on the schematic. The M3 fault fails crossings_mismatch_max and
       the separation row, and its start-up entry is a listed miss (9.08 us
       at worst). Without MK no run on the 1 us ramp starts within 50 us at
       -40 °C.
   * - 23\. Thin margin on the deep n-well shift
     - With the shared-source unit, dropping DW1 and DW2 moves VREF by
       0.485 mV at 125 °C at tt against 0.5 mV.
     - Low
     - None in the plan. The wells stay equal in area and perimeter, and the
       figure is measured again with the drawn wells of ``prim_dtmos``.
     - Wells of 12 units in one row read 0.52 mV, over the limit, so the
       schematic carried the stacked plan of two rows of six units, 0.46 mV
       (run 3 below). ``prim_dtmos`` draws that plan with wells of
       606.345 um² and 98.7 um, 1212.69 um² and 197.4 um for each node, and
       with these in the schematic run 3 reads 0.459 mV (wells target of the
       review study, commit 7bb2bb8).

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
     - In the bandgap schematic each element's deep n-well is on its own
       node. The layout is not drawn yet, and the element array is listed as
       ``snerra:cell:prim_dtmos``.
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

DTMOS element study against the plan
------------------------------------

The study (*DTMOS element study*) confirmed N = 8 and D1 of 3 units. Its
simulated slope at 27 °C, 71.76 mV/decade at 0.11 uA, agrees with the hand
value of 72.3 mV/decade from the subthreshold factor and the body
transconductance. After finding 21 it compares the separate-source unit of
one 20 um finger with the shared-source unit of two 10 um fingers. The
source junction, read as the body-terminal current in the ideal-amplifier
core, carries 30.1 % of D1's current and 35.3 % of D2's at 125 °C in the
first and 11.1 % and 13.5 % in the second. A hand calculation from the
kit's junction parameters (jss, jsws, njs, xtis and permod of the binned
nfet_01v8 model) gives the same shares within 0.01 %, and counting the gate
edge in ps instead would give 42.9 % and 27.2 % for D1. In its
ideal-amplifier core, equal deep n-wells on X and on the D2 node left VREF
1.5 to 1.8 mV low at 125 °C, and it proposed smaller wells on X. The
schematic does not follow that proposal. The review below showed that the
smaller wells overshoot in the real core, and the runs below show -0.46 mV
for equal wells, inside the 0.5 mV of finding 15. The core differs from the study's in its M3 share and
its amplifier, and the study's figure is not reproduced by the schematic.
In the schematic each D1 unit carries about 0.16 uA at 27 °C rather than
0.11 uA, because M3 adds 12.5 % to the X branch. The study found the
difference voltage nearly unchanged from 0.05 to 0.2 uA per unit.

Review of the changed bandgap plan
----------------------------------

Drawing the schematic changed the plan in six places, and one reviewer who
had no part in it worked cases through the changed plan, with the
requirements and the plan only, by hand calculation and short ngspice runs
with the kit's models and an ideal amplifier in place of the folded
cascode. The changes were: the kick device controlled by the mirror current
through a sense device instead of by V(X), the n-well of the input pair on
VDD, a PMOS load without cascodes and a cascode bias tapped from the bias
resistor, smaller deep n-wells on X than on the D2 node, M3 on the source
node of M1 with a 20 % share, and M4 of three M1 units with R3 of 15 units
for 406 um² of body.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - No.
     - Failing case
     - Severity
     - Action
   * - 1
     - The smaller wells on X raise VREF by 0.79 mV at 125 °C at tt against
       the 0.5 mV of finding 15, because the D2 node then leaks 1.19 times as
       much as X, while the null lies near 0.94. Equal wells gave -0.004 mV
       in the reviewer's core.
     - High
     - The schematic has equal wells on X and on the D2 node, as the plan
       had before. The runs below give -0.45 mV.
   * - 2
     - The pfet kick device, with its source on ``vg``, turns off near
       ``vg`` = 1.0 to 1.2 V at ss_cold, before the sense device trips near
       0.81 V. After 20 us of a kick-only transient the M2 current was
       0.3 nA, and the start then rests on the amplifier's random offset.
     - High
     - MK is now an nfet_01v8 (w = 1 um, l = 20 um) from ``vg`` to VSS,
       driven through an inverter from ``k``, so it pulls ``vg`` down until
       the sense device trips. The sense device shrank to w = 3 um and CC to
       2 pF. The start-up bench of the next stage measures the result.
   * - 3
     - With a 20 % share the box coefficient at tt is 69 ppm/°C, above
       60 ppm/°C, and not the 50 ppm/°C the plan quoted.
     - Medium
     - The share is 12.5 % (M1 and M3 on 16 source resistor units against 18
       for M2, M3 of w = 3 um) with R1 = R2 = 40 units, which gives
       52.9 ppm/°C at tt.
   * - 4
     - Each D1 unit carries 0.17 to 0.21 uA, not the 0.11 uA of the plan.
     - Low
     - A wrong figure in the plan, recorded in the study section above.
   * - 5
     - IREF spans 0.645 to 1.05 uA over the corners and follows the resistor
       corner.
     - Low
     - Kept. The oscillator sets its frequency from ratios of IREF, so the
       spread enters only its comparator and latch delay.

The reviewer found no fault in the crossings of the branch I-V curves
(exactly one besides zero at every 5 °C from -40 to 125 °C at the five
corners with the 20 % share), the loop polarity, the mirror ratios down to
5 % of the operating current, the model bins of every size, the IREF
headroom, the supply current, the line sensitivity of the core or the
resistor values. The real folded cascode, the mismatch runs and the full
start-up were not checked by the reviewer.

Runs on the bandgap schematic
-----------------------------

The design review asks for these runs on the schematic. They are in
``study/bandgap_review/`` and were run at commit d7fe234 with
``make -C study/bandgap_review``, on the schematic with shared-source
element units, every deck with reltol = 1e-6, at tt, 1.8 V and 27 °C unless
a table says otherwise. The same runs at commit 08e7f9a, on the
separate-source units, gave the same picture except for the temperature
coefficient.

**Injection at X (findings 4 and 12).** 10 nA is injected at X and, in a
second run, at Y. The hand figure takes an ideal amplifier, the element
slope of 71.8 mV/decade (31.18 mV per e-fold), R0 = 194.2 kOhm (10.2
units), R1 = R2 = 761.4 kOhm, R3 = 285.5 kOhm, M4 = 3 M2, the 12.5 % share
and the simulated I(M2) = 0.8053 uA and V(X) = 335.42 mV. The elements then
carry 0.4654 and 0.3648 uA, their small-signal resistances are 66.99 and
85.48 kOhm, the node conductances are G_X = 16.24 uS and G_Y = 4.89 uS, and
a current d at X raises the branch current by G_Y d / (G_X - 1.125 G_Y) =
0.4553 d. VREF moves by 3 R3 times that, 390 kOhm, or 0.39 mV per nA.

.. list-table::
   :header-rows: 1

   * - Node
     - VREF shift for 10 nA
     - Hand figure
     - Ratio
   * - X
     - +3.921 mV
     - +3.900 mV
     - 1.005
   * - Y
     - -13.118 mV
     - -12.953 mV
     - 1.013

The sensitivity at X is 0.39 mV per nA, below the 1.3 to 1.6 mV per nA of
finding 12, which was worked for a branch current of 0.3 uA. A current at Y
acts 3.3 times as strongly and with the opposite sign.

**Start-up devices (finding 12).** Box coefficient at tt and 1.8 V.

.. list-table::
   :header-rows: 1

   * - Variant
     - VREF at -40, 27, 125 °C (V)
     - Box coefficient
   * - schematic
     - 0.686816, 0.688776, 0.687033
     - 24.60 ppm/°C
   * - without M3
     - 0.678891, 0.678918, 0.674842
     - 36.46 ppm/°C
   * - without MK
     - 0.686816, 0.688775, 0.687020
     - 24.60 ppm/°C
   * - without M3 and MK
     - 0.678891, 0.678917, 0.674829
     - 36.57 ppm/°C

Removing MK moves VREF by at most 13 uV, so MK is off at every
temperature. R1 and R0 were chosen with M3 in place, so removing M3 moves
the coefficient by 12 ppm/°C.

**Deep n-well junctions (findings 15 and 23).** DW1 on X leaks 10.98 nA and
DW2 on the D2 node 10.85 nA at 125 °C (read from the diode device, with
gmin lowered to 1e-21). With them VREF at 125 °C is 0.456 mV lower than
without them, against 0.5 mV, and the box coefficient at tt reads
24.60 ppm/°C with them and 24.62 ppm/°C without. The same run with the
wells of 12 units in one row (1265.45 um² and 228.08 um per node), which
have more perimeter, gives 0.521 mV, over the limit. The schematic
therefore carries the stacked plan. The extracted netlist will lack the
junctions, and from this alone it will read within 0.1 ppm/°C of the
schematic, against the 5 ppm/°C agreement of finding 8.

**Mismatch by group (findings 1, 10 and 17).** 300 samples at tt (seeds 1
to 300), with every device's mismatch on and with one group at a time. The
other groups get copies of the kit's subcircuits with the mismatch switch at
0, so each device draws the same numbers in every run. The R0T bank is in
the core group.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - VREF sigma / mean
     - 95 % interval
     - Budget of the plan
   * - every device
     - 0.681 %
     - 0.630 to 0.740 %
     - about 0.7 %
   * - input pair MPX, MPY
     - 0.454 %
     - 0.420 to 0.494 %
     - about 0.42 %
   * - folding and load devices with their source resistors
     - 0.277 %
     - 0.256 to 0.301 %
     - at most 0.3 %
   * - core: mirrors, source resistors, R0, R0T, R1 to R3, elements
     - 0.436 %
     - 0.404 to 0.474 %
     - 0.46 %
   * - the rest: bias, tail, kick, CC, dummies
     - 0.001 %
     -
     -

The root sum of the four groups is 0.688 %, and the sum of the group
deviations reproduces the every-device run sample by sample within
0.040 mV rms. An offset source at the gate of MPX reaches VREF with a gain
of 6.45 (6.60 without M3), against 5.7 and 6.3 in finding 17, which puts
the pair's input offset at 0.485 mV. The kit's 10.89 mV um gives
0.487 mV for the difference of two devices of 1,000 um². The earlier run
read 0.434 mV with the same seeds, but the five R0T units change the order
in which the devices draw their numbers, so every group has new samples.

**Loop gain, second method (finding 11).** The loop bench takes the loop
gain at ``vg`` from Blackman's formula. In a variant netlist the amplifier
output (drains of MCX and MLX) was split from ``vg`` and the loop gain
measured across the break by Middlebrook's double injection.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC loop gain
     - Crossover, Blackman and Middlebrook
     - Phase margin, Blackman and Middlebrook
   * - tt
     - 58.05 dB
     - 74.78, 74.77 kHz
     - 72.23, 72.23 °
   * - ss_cold
     - 57.37 dB
     - 64.94, 64.93 kHz
     - 73.25, 73.24 °
   * - ff_hot
     - 52.01 dB
     - 78.46, 78.46 kHz
     - 71.97, 71.97 °
   * - ff_hot_low
     - 52.65 dB
     - 43.50, 43.50 kHz
     - 75.95, 75.94 °
   * - ss_cold_high
     - 60.10 dB
     - 124.58, 124.57 kHz
     - 67.67, 67.67 °

The two methods agree within 0.01 ° at every corner, and the loop bench
reads the same margins within 0.05 °.

**Process corners, the PTAT ratio and the trim (finding 21).** Run 6 gives
the box coefficient at tt, ss, ff, sf and fs at 1.8 V with nominal
resistors and capacitors, run 7 the coefficient with D2 drawn as 12 of its
24 units, and run 8 the trim points of R1 and the R0T bank. Their tables
are in *Bandgap reference*, temperature coefficient.

Review of the kick device and the compensation
----------------------------------------------

The changes that answered findings 2 and 3 of the review above (the nfet
kick behind an inverter, the sense device of w = 3 um, CC of 2 pF, the
12.5 % share and equal wells) were given to a second reviewer with the
requirements and the changed plan only. The reviewer built a
transistor-level deck of the plan with the folded cascode, filled the gaps
of the text (the tail bias, an IREF load at half the supply, no drain
junctions on ``k`` and ``vg``) and came within a few mV of the plan's
operating points. No fault could be shown.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Result in the reviewer's deck
   * - start-up from 0 V, no initial conditions, five corners at -40, 0, 27
       and 125 °C, ramps of 1 us and 1 ms
     - every run ended at its operating point. Worst time to within 1 % after
       VDD valid: 12.84 us (ff_hot_low, 125 °C, 1 us ramp). On the 1 ms ramp
       VREF settled before VDD valid in every case.
   * - release of the kick, ``vg`` forced and swept
     - MK releases at 43 to 73 % of the operating current, with ``vg`` at
       least 120 mV above the release point at the operating point. X - Y is
       +26 to +43 mV at release, so the amplifier keeps pulling ``vg`` down,
       and X - Y changes sign once, at the operating current.
   * - kick removed at the operating point
     - VREF moves by at most 3.3 uV, MK leaks about 2 pA.
   * - loop gain at ``vg`` by Tian's method, five corners at -40, 27 and
       125 °C
     - 53.2 to 60.5 dB, crossover 46 to 131 kHz, phase margin 66.9 to
       75.3 °, gain margin 17.4 to 20.6 dB.

Two observations are no fault. The kick's sink follows the bias node
``nb``, which charges through the 2.1 MOhm bias resistor in about 3 us, so
the kick acts late on a fast ramp and the amplifier, still weakly biased,
does most of the settling. That is the cause of the 12.84 us at
ff_hot_low. VREF overshoots to 0.80 V against 0.71 V final at ss_cold_high
and -40 °C on the 1 us ramp, and no row limits overshoot. Mismatch, restarts
from a partly charged supply and the temperature rows were not part of this
review. The start-up and crossing benches of the next stage hold the
schematic itself to these cases.

Review of the shared-source change
----------------------------------

The change of finding 21 (shared-source element units, the stacked deep
n-wells and R0 of 10 units with a bank of 5 parallel units) was given to one
reviewer who had no part in it, with the requirements, the changed plan and
the schematic netlist only. The reviewer ran the netlist in ngspice with the
combined library, one run at a time, and worked the resistor model in hand
calculations.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Case
     - Result in the reviewer's deck
     - Outcome
   * - box coefficient at tt and at ss, ff, sf, fs
     - 24.37, 24.60, 24.78 ppm/°C at 1.62, 1.8, 1.98 V; 31.20, 25.12, 26.12,
       31.77 ppm/°C at ss, ff, sf, fs, as the plan claims
     - no fault
   * - trim neighbours at tt
     - R1 = R2 of 39 units with no bank reads 23.81 ppm/°C against 24.60 for
       the chosen point, and 28.9, 26.3, 27.2, 29.5 ppm/°C at ss, ff, sf, fs
     - fault, not taken (see below)
   * - the trim rule
     - every R1 / R0 from 3.80 to 4.10 lies within 0.244 % of a reachable
       point, but 3.900 (R1 of 39) and 3.902 (R1 of 40, bank of 4) read 23.81
       and 25.20 ppm/°C, so the ratio alone does not fix the coefficient
     - fault, taken into the datasheet
   * - the bank of parallel units
     - each unit keeps its own head, so the bank stays one unit over m at
       every temperature. Its share of R0's mismatch is about 0.004 %.
     - no fault
   * - extraction of the shared source
     - an even split of the source (as = 1.45 um², ps = 10.29 um on each
       finger) or a split of the area alone gives 24.59 ppm/°C. A split that
       gives one finger ps = 0 and the other ps = 20.58 um raises the
       junction share at 125 °C to 17.5 % and 21.3 % and the coefficient to
       54.2 ppm/°C, because the model clamps each finger's sidewall at zero
       after it takes off the gate edge.
     - fault, open for ``prim_dtmos``
   * - ps2dn diodes
     - 0.456 mV at 125 °C at tt, against 0.5 mV
     - no fault
   * - kick device at ff_hot_low
     - MK carries 16 pA, and removing it moves VREF by 18 uV
     - no fault
   * - D2 as 12 of 24 units
     - 582.7 to 584.1 ppm/°C at tt
     - no fault
   * - start-up on a 1 us ramp, five corners at -40, 0, 27 and 125 °C
     - worst 12.77 us (ff_hot_low, 125 °C), 8.04 us at ss_cold
     - no fault
   * - crossings with ``vg`` forced, every 5 °C, tt and ss_cold
     - exactly one crossing at each temperature
     - no fault

The trim point stays at R1 = R2 of 40 units and a bank of 5. R1 of 39 units
reads 0.8 ppm/°C lower at tt, but it takes a unit of body area from R1 and
from R2 and leaves no bank for a trim after extraction, which the project
asked to keep. Its lower coefficient at ss and fs is not a row of the
specification, which holds the coefficient at tt only. The datasheet now
says that a later trim is chosen by simulating the neighbouring points of
the grid, because the level of R1 moves the coefficient as well as the
ratio. The uneven split of the shared source would break the project's goal
of 30 ppm/°C but not the row's 60 ppm/°C. Magic's split is not known until
``prim_dtmos`` is extracted, and the comparison of extracted with drawn as,
ad, ps and pd for each finger is part of that cell's bench.

The reviewer did not check the crossings at ff_hot, ff_hot_low and
ss_cold_high, the 30 mismatch samples, the start-up on the 1 ms ramp, the
loop, line and supply rows, what Magic and netgen make of the resistor
chains and the shared source, or the deep n-well rules.
