Start-up and crossing study
===========================

The bandgap loop has a stable state with no current besides its operating
point. The kick device MK pulls ``vg`` down while the mirrors carry little
current, and the offset start-up device M3 adds 12.5 % of the M1 current
into X, so that V(X) stays above V(Y) at every current below the operating
point and the loop can only settle at the intended crossing. Two benches
hold the schematic to that at every corner of the specification: the
``startup`` bench measures how long VREF takes to settle after a supply
ramp, and the ``crossing`` bench breaks the loop and counts the crossings
of the branch curves. Their figures are read by ``check/settle.tcl`` and
``check/crossings.tcl``.

Every sign-off figure below comes from ``signoff run
signoff/bandgap.toml`` at commit d32b5e2 on the schematic
(``xschem/bandgap.sch``, unchanged since commit bcbb00a). The study
figures name their own commands.

Start-up bench
--------------

VDD ramps from 0 V to the corner's supply in 1 us or 1 ms, with no initial
conditions, and the transient runs 50 us past the end of the ramp with VREF
into 1 pF and IREF into 0.6 V. Before the transient the bench finds the
target, VREF at the operating point of the same corner with the loop forced
on. A 5 uA sink pulls ``vg`` down in a DC sweep and is released to zero in
steps of 0.25 uA, so the last point of the sweep is the operating point
reached from the on state, and a start that ends at zero current or at a
wrong crossing can never match it.

``check/settle.tcl`` takes t0 as the time VDD first reaches 1.62 V, or 99 %
of its final value where that is lower, interpolated between samples. The
start-up time is the end of the last excursion of VREF outside ±1 % of the
target after t0, interpolated on the band edge. It is 0 when there is no
excursion after t0, and the whole run after t0 when the trace ends outside
the band. An empty, cut-short or garbled trace, a target that varies, and a
trace that ends less than 50 us after t0 fail the check.

.. list-table:: Start-up time on the 1 us ramp (us)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 0 °C
     - 27 °C
     - 125 °C
   * - tt
     - 6.97
     - 5.88
     - 6.33
     - 7.42
   * - ss_cold
     - 8.06
     - 9.27
     - 9.58
     - 11.62
   * - ff_hot
     - 5.87
     - 5.65
     - 5.59
     - 6.16
   * - ff_hot_low
     - 8.60
     - 10.02
     - 10.61
     - 12.42
   * - ss_cold_high
     - 5.79
     - 5.81
     - 5.91
     - 6.05

The worst case is 12.42 us at ff_hot_low and 125 °C, against the
specification's 20 us. On the 1 ms ramp VREF is inside its band before
VDD is valid in all 20 runs, so every start-up time there is 0.

The start-up time of one run was read a second time from the vectors that
ngspice prints. At ss_cold, -40 °C, on the 1 us ramp, VDD passes
1.6038 V (99 % of 1.62 V) between 0.982056 us (1.590931 V) and 0.992256 us
(1.607455 V), so t0 is 0.990000 us. The target is 0.695399 V and the lower
band edge 0.688445 V. VREF rises through that edge between 9.037575 us
(0.6883584 V) and 9.047775 us (0.6884469 V), at 9.047556 us, which gives
8.0576 us. ``check/settle.tcl`` prints 8.0576 us for the same trace, and
sign-off 8.0577 us.

Crossing bench
--------------

The crossing bench forces ``vg`` with a voltage source, so the amplifier
no longer closes the loop, and sweeps it from VDD to 0 V. At each point it
records V(X) - V(Y) and the branch current, read as the current of IREF,
which is one M2-sized unit on ``vg`` with its own source resistor. It does
so at every 5 °C from -40 to 125 °C and at 27 °C.

``check/crossings.tcl`` uses only points above 10 pA, below which the
difference is numerical noise. A point counts as zero when
|V(X) - V(Y)| is at most 1 uV per nA of its branch current (about 0.1 % of
current balance), which absorbs that noise and makes a curve that comes
close to zero without crossing count as a crossing. Each run of zero points
and each sign change between two neighbouring nonzero points is one
crossing. The operating crossing is the highest one from + below to -
above. The separation is the least V(X) - V(Y) from 5 % to 80 % of the
operating current, and the figures are the fewest and most crossings and
the least separation over the temperatures.

The sweep is a transient in which ``vg`` falls from VDD to 0 V over
1000 s, with steps of at most 1.1 s (2 mV), not a DC sweep. Sign-off runs
ngspice with the HSPICE compatibility mode, in which each point of a DC
sweep of ``vg`` needed gmin stepping, about 7 ms a point and 225 s for one
corner, against 9 s for the transient. At 27 °C and tt the two agree within
0.1 % in branch current and in V(X) - V(Y) from 6 pA to 2.5 uA, so the
transient stands for the DC sweep. At 1.8 mV/s the charge of the node
capacitances is far below the 10 pA floor.

.. list-table:: Crossings on the schematic
   :header-rows: 1

   * - Corner
     - Crossings at every temperature
     - Least separation
     - At
   * - tt
     - 1
     - 4.945 mV
     - 5 °C
   * - ss_cold
     - 1
     - 4.832 mV
     - -25 °C
   * - ff_hot
     - 1
     - 5.058 mV
     - 15 °C
   * - ff_hot_low
     - 1
     - 5.022 mV
     - -30 °C
   * - ss_cold_high
     - 1
     - 4.914 mV
     - 27 °C
   * - tt, 30 mismatch samples
     - 1 in every sample
     - 3.88 to 6.00 mV, sigma 0.49 mV
     -

The operating crossing at 27 °C and tt lies between 804.01 nA
(+77.3 uV) and 807.87 nA (-433.9 uV). The ``dc`` bench, with the loop
closed, gives an IREF of 804.41 nA with V(X) - V(Y) of +23.9 uV, and the
crossing curve passes +23.9 uV at 804.41 nA, the same current.

The separation goal is 1.75 mV. Over the 30 mismatch samples at tt,
V(X) - V(Y) at 40 nA (5 % of the operating current) has a sigma of
0.50 mV at -40 °C, 10.6 % of its mean of 4.70 mV, and every mismatch group
takes part in it. At that current the elements carry almost nothing, so
the sigma is mostly the mirror mismatch between M1 with M3 and M2, about
1.3 % of current. The goal is 3.5 times that sigma, the factor by which the
M3 share was sized. Sign-off reads goals only from row figures, and a
planted fault can fail neither a goal nor a stretch row, so
``signoff/bandgap.toml`` adds a row of the project's own, ``separation``,
with the same bound. It gives the goal its figure and the margin fault an
item to fail, and it will hold the extracted netlist as well.

Planted faults
--------------

Each fault is a patch of ``xschem/bandgap.sch`` under ``tests/faults/``,
and sign-off applies it to a copy of the project, rebuilds the netlists and
runs the rows it must fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Must fail
     - Result
   * - ``m3_removed.patch``, the offset start-up device removed
     - crossings_mismatch_max
     - caught: 3 crossings at worst (sample 8), 15 of 30 samples over 1
   * - the same patch
     - startup_time at -40 °C
     - not caught, a listed miss: the kick device still starts the loop
       at every corner, at worst 9.08 us at -40 °C (ff_hot_low), with VREF
       settled 1.0 to 1.2 % lower
   * - the same patch
     - the separation goal, through the separation row
     - caught: 0.90 to 0.97 mV at the five corners, against 1.75 mV
   * - ``mk_removed.patch``, the kick device removed
     - startup_time
     - caught: on the 1 us ramp no run at -40 °C settles within the 50 us
       of the run, nor at 0 and 27 °C except at ff_hot (29.9 and 23.5 us),
       and at 125 °C the runs take 13.7 to 43.4 us
   * - ``ptat_ratio.patch``, D2 as 12 of its 24 units
     - tempco
     - caught: 582.7 to 584.1 ppm/°C at tt

Without M3 and with nominal models, the curve at -40 to 30 °C comes within
the zero band at its lowest currents (0.27 nV at 11 pA at -40 °C and tt),
so the crossing bench already counts two crossings there.

Supply ramp coupling
--------------------

Each DTMOS element of the bandgap sits in a deep n-well that is tied to its
own p-well node, so the well of D1 is on X and the wells of D2 are on the D2
node. No deep n-well is tied to VDD. The schematic carries the kit's ps2dn
junction of each well, XDW1 from VSS to X and XDW2 from VSS to the D2 node.
The runs of this study had each of 1197.45 um² and 196.08 um, and the
schematic now carries the drawn 1212.69 um² and 197.4 um. A fast supply ramp reaches X and Y
through the input pair of the amplifier (MPX on X, MPY on Y) and through the
mirrors M1, M3 and M2. When Y ends the ramp above X, the amplifier drives
``vg`` towards VDD, which is the sign that turns the mirrors off. In the
plan of *Design review*, finding 14, with the deep n-wells at VDD, Y ended
a 1 us ramp 80 to 200 mV above X and ``vg`` stayed at VDD for 10 to 20 us.

The study repeats that ramp on the schematic with the element-node tie. The
deck ``study/startup/ramp.spice`` uses the ss_cold model header of sign-off
(ss, resistor and capacitor high corner, -40 °C). VDD ramps from 0 to
1.62 V in 1 us, VREF drives 1 pF and IREF goes into a 0.6 V source. The
transient runs to 30 us with a maximum step of 10 ns from its own operating
point, without initial conditions. Zero-volt sources in series with the
gates of MPX and MPY and with the drains of M1, M3 and M2 record the current
that each puts into X and Y. Three variants are run:

- the schematic as drawn,
- the schematic without XDW1 and XDW2,
- the schematic with CX, a sky130_fd_pr__cap_mim_m3_1 of W = L = 19.3 um
  from VDD to X, which the driver runs only when V(Y) - V(X) of the
  schematic exceeds 10 mV.

CX was sized from a hand calculation to give X the capacitance to ground
of the D2 node, so that equal charge from the ramp would move both nodes
alike. At the node
voltages of the schematic at 30 us, X carries XDW1 (243 fF) and three
element units of 59 fF, 420 fF in all, and the D2 node carries XDW2
(247 fF) and 24 units of 43 fF, 1275 fF in all. The difference of 855 fF is
a square MIM capacitor of 19.3 um at the 2.23 fF/um² and 0.245 um edge
growth of the high capacitor corner (852 fF, or 757 fF at the nominal
corner).

Every figure below was run at commit c9eb6f5 with
``make build/netlist/bandgap.spice`` and ``make -C study/startup``. The
driver ``ramp.tcl`` writes each variant into its own folder under
``build/study/startup/``, runs ngspice there with ngbehavior=hsa and one
thread, reads the wrdata output and prints the tables. Times are from the
start of the ramp, and the VREF times are taken against VREF at 30 us.

.. list-table:: V(Y) - V(X)
   :header-rows: 1

   * - Variant
     - Largest
     - At
     - Above +10 mV from
     - Below +1 mV after
   * - schematic
     - 303.6 mV
     - 1.00 us
     - 0.37 us
     - 4.37 us
   * - without XDW1 and XDW2
     - 309.3 mV
     - 1.00 us
     - 0.36 us
     - 4.29 us
   * - with CX from VDD to X
     - 290.2 mV
     - 1.00 us
     - 0.39 us
     - 2.59 us

.. list-table:: vg and VREF
   :header-rows: 1

   * - Variant
     - VDD - V(vg) above 0.1 V
     - VDD - V(vg) above 0.3 V
     - VREF first within 1 %
     - VREF last outside 1 %
     - VREF at 30 us
   * - schematic
     - 1.15 us
     - 1.32 us
     - 9.02 us
     - 9.02 us
     - 0.6954 V
   * - without XDW1 and XDW2
     - 1.15 us
     - 1.32 us
     - 8.87 us
     - 8.87 us
     - 0.6954 V
   * - with CX from VDD to X
     - 1.15 us
     - 1.32 us
     - 10.67 us
     - 10.67 us
     - 0.6954 V

.. list-table:: Nodes and currents at the end of the ramp
   :header-rows: 1

   * - Variant
     - V(X)
     - V(Y)
     - V(D2 node)
     - MPX gate into X
     - MPY gate into Y
     - M1 and M3 into X
     - M2 into Y
   * - schematic
     - 0.442 V
     - 0.745 V
     - 0.382 V
     - 2.69 uA
     - 2.60 uA
     - 0.018 uA
     - 0.016 uA
   * - without XDW1 and XDW2
     - 0.442 V
     - 0.751 V
     - 0.382 V
     - 2.69 uA
     - 2.63 uA
     - 0.018 uA
     - 0.017 uA
   * - with CX from VDD to X
     - 0.455 V
     - 0.745 V
     - 0.382 V
     - 2.69 uA
     - 2.60 uA
     - 0.018 uA
     - 0.016 uA

The capacitances below come from the 1 MHz ac current of spare ps2dn
diodes and element units in the same deck, biased at the node voltages of
the schematic at 30 us. The ps2dn figures agree within 1 fF with the
junction formula of the model's cj, cjsw, mj, mjsw and pb at -40 °C.

.. list-table:: Capacitance to ground at -40 °C, schematic at 30 us
   :header-rows: 1

   * - Item
     - Bias
     - Capacitance
   * - ps2dn XDW1 on X
     - 0 V
     - 279 fF
   * - ps2dn XDW1 on X
     - 0.395 V
     - 243 fF
   * - ps2dn XDW2 on D2 node
     - 0 V
     - 279 fF
   * - ps2dn XDW2 on D2 node
     - 0.338 V
     - 247 fF
   * - one element unit of D1
     - 0.395 V
     - 59 fF
   * - one element unit of D2
     - 0.338 V
     - 43 fF
   * - X, XDW1 and 3 units
     - 0.395 V
     - 420 fF
   * - D2 node, XDW2 and 24 units
     - 0.338 V
     - 1275 fF
   * - D2 node less X
     -
     - 855 fF

With the element-node tie, Y is still held above X on a 1 us ramp. The
difference V(Y) - V(X) exceeds 10 mV from 0.37 us, when VDD is near 0.6 V,
reaches 304 mV at the end of the ramp and stays above +1 mV until 4.37 us. The coupling into
the two nodes is close to equal. At the end of the ramp the gates of the
input pair put 2.69 uA into X and 2.60 uA into Y, and the mirrors less than
20 nA into each. The two branches turn that current into different
voltages. D1 holds X at 0.442 V, while the D2 node sits at 0.382 V and the
current through R0 lifts Y 0.363 V above it. The ps2dn junctions sit from
each node to ground and couple nothing from VDD. Removing them changes the
largest difference by 5.7 mV and the VREF time by 0.15 us.

CX does not equalize the two nodes. At 1.62 V/us it adds about 1.4 uA into
X, which D1 turns into 13 mV more on X, so the largest difference falls
only from 303.6 to 290.2 mV. Y then drops below X sooner, but VREF comes
within 1 % 1.65 us later than without CX. The phase margin with CX on X was
not checked. In every variant ``vg`` is 0.1 V below VDD at 1.15 us and
0.3 V below at 1.32 us, 0.15 to 0.32 us after the end of the ramp and while
Y is still above X. VREF of the schematic comes within 1 % of its 30 us
value at 9.02 us and does not leave that band again.

The design is left as it is. The ramp reaches X and Y with nearly equal
current, so the coupling is already equal, and Y ends above X because D1
clamps X while R0 lifts Y. A capacitor on X cannot change that and only
delays VREF. The kick device takes ``vg`` off VDD 0.15 us after the ramp
while Y is still above X, and the start-up time stays within the
specification at every corner (12.42 us at worst).

Start-ups with mismatch
-----------------------

``make -C study/startup mismatch`` runs the startup bench through
``signoff sim`` with its 300 fixed mismatch seeds at tt and at ss_cold,
both at -40 °C on the 1 us ramp, once on the schematic and once on a
netlist of the schematic patched with ``m3_removed.patch``
(``study/startup/no_m3.toml``). ``study/startup/mismatch.tcl`` counts the
runs whose VREF ends outside ±1 % of its target, and the runs over 20 us.
Each sample's target is its own forced-on operating point.

The figures below were run at commit 6d5eee2 with ``make -C study/startup
mismatch``. The tally's later change, which keeps a VREF exactly on the
band edge inside, moves none of them.

.. list-table::
   :header-rows: 1

   * - Corner, -40 °C, 1 us ramp
     - M3
     - Runs
     - Ended outside the band
     - Over 20 us
     - Worst start-up time
   * - tt
     - present
     - 300
     - 0
     - 0
     - 7.23 us (sample 148)
   * - ss_cold
     - present
     - 300
     - 0
     - 0
     - 8.92 us (sample 260)
   * - tt
     - removed
     - 300
     - 0
     - 0
     - 7.01 us (sample 251)
   * - ss_cold
     - removed
     - 300
     - 0
     - 0
     - 9.30 us (sample 249)

No run ends away from its operating point, with M3 or without it. Without
M3 half of the 30 crossing samples at tt show a second crossing at low
current, yet every start-up passes through it, because the kick device
holds ``vg`` down until the mirrors carry 43 to 73 % of the operating
current (*Design review*, release of the kick), above any of those
crossings. Start-up therefore rests on MK, and
M3 keeps the crossing count and the separation that the specification
asks for. A die whose extra crossing lay above the release of the kick
would not be rescued, and none of the 600 runs without M3 ended at such a
crossing.
