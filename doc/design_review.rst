Design review
=============

The plan was reviewed once before design work, by reviewers who had no part in
it and worked concrete cases by hand. The table keeps each finding with its
failing case, the fix taken into the architecture, and the run that covers it.
No limit of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - OTA1 wired as (x, vcm) with its output on x is a -10 MOhm resistor
       against the 1 GOhm sensor, so x latches; with that fixed, the outsum
       inversion gave -3.2 nA at (4, 4) nA, which a sideband-magnitude figure
       cannot see.
     - serious
     - Sign chain fixed (OTA1 inputs vcm, x); every error figure is signed
       against the ideal product and phase.
     - loop bench (DC sign, transients from x = 0 and x = vdd, both ranges);
       signed modulator and grid figures; planted fault with OTA3 wired like
       OTA2.
   * - R2
     - iin2 on a diode at 0.12 V and iin1 on x at 0.2 to 0.25 V lose
       V/1 GOhm in the sensors: 8.4% of full scale at typical and 9.2% at
       fast_hot from the shunt alone.
     - serious
     - iin1, iin2 and ib1_in enter through regulated low-voltage inputs held
       near 2.5 UT (60 to 90 mV); x is internal.
     - grid_low at every corner; headroom prints each pin voltage.
   * - R3
     - A long NMOS with W/L of 100 passes about 115 nA at V_GS = 0, so a
       5 nA diode of that size sits near 1 mV and its mirror copies over
       100 nA.
     - serious
     - Device sweep first; NMOS mirrors are series stacks of long units with
       W/L from 1/40 to 1/20; PMOS mirrors where the topology allows.
     - headroom (least NMOS diode V_GS in UT); quiescent_power.
   * - R4
     - T2/T3 is a product of five independent ratios, and the NMOS A_VT is
       3.9 mV um, so one 100 um2 ratio has 1.8% sigma; recounted, the
       feedthrough came to 16 to 20% against 15%.
     - serious
     - Five-ratio budget; mirror areas set per ratio.
     - feedthrough (30 fixed-seed samples at typical).
   * - R5
     - A capacitance rule C_x/C_mirror >= 4 with 2 pF loads needs 8 pF on x,
       which puts the x pole near 20 kHz at slow_cold, under the 40 kHz row.
     - serious
     - Rule dropped; the mirror pole-zero pair costs at most 19.5 degrees.
     - loop_stability in both ranges at I_in1 = 0 and +-0.8*T1;
       bandwidth_in1.
   * - R6
     - A DTMOS pair wide enough for 0.4% high-range shape error has
       I_0 near 0.7 nA at fast_hot, which bends OTA1 and gives about 28% of
       full scale at (4, 4) nA in the low range.
     - serious
     - Pair sized for V_SG near 4 UT at 0.1*T1 at fast_hot; the high range
       gets up to 5% of shape error; pair units may switch with the range.
     - error_low at fast_hot, error_high at slow_cold.
   * - R7
     - The 100 fF of the bench reference is 6.3 nS at 10 kHz against the
       master's 170 nS, so every bias moves by 1.25% under the ripple and
       the output ripple reaches about 49 pA.
     - minor
     - Accumulation-mode PMOS of about 12 pF from the master gate to vdd.
     - ripple_10k, ripple_100k.
   * - R8
     - Saturation checked at balance says nothing of the grid edges or of
       fast_hot.
     - minor
     - Headroom bench at the grid corners of both ranges.
     - headroom project rows at every corner.
   * - R9
     - Each DTMOS source-well junction is forward-biased by V_SG, and PSP has
       no substrate terminal, so no bench sees the vertical PNP (41 pA per
       um2 of emitter at 0.4 V and 70 C from the kit's pnpMPA model).
     - minor
     - V_SG kept at or below 0.3 V; the datasheet gives the estimate.
     - headroom (largest DTMOS V_SG); the pnp estimate of the datasheet
       (68 pA a device at 410 mV and 70 C, the bound of the high range).
   * - R10
     - With no reference, T1 and T3 vanish while T2 = I_in2, so iout carries
       about -I_in2.
     - minor
     - None in the circuit, as no reference monitor is asked for; the
       datasheet states the behaviour. In this design the low-voltage inputs
       also lose their regulation current, so iout is not expected to follow
       -I_in2.
     - noref bench (outside CI, in the datasheet runs): iout is +55, -8
       and -12 pA at typical, slow_cold and fast_hot with both inputs at
       4 nA, so a lost reference reads as zero product. At slow_cold the
       figure comes from ngspice's transient fallback and is not a settled
       state; four ways to a DC solution failed there.

Range-selected units
--------------------

After the first cut the plan gained range-selected units. One reviewer who had
no part in it worked cases through the revised plan, the landed netlists and
the design notes, and two of the plan's claims were measured on the kit's
models with the mirror error map. Each finding was taken into the
architecture before the units were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A low-range load near W/L = 1/350 in 10 um units carries 8.1 nA in
       OTA2 at (4, 4) nA at an inversion coefficient near 3, sits near
       0.33 V and leaves the pair device on x with 2.7 UT, so the product
       comes out 3.5 to 5% of full scale low; such long devices also lose
       the high-current end to gate current (1/320 copies 9 nA 4% low at
       fast_hot).
     - serious
     - The low-range NMOS sets are stacks of short units, which hold 0.5 to
       9 nA within a few percent at fast_hot; the low-range vcm rises for
       the taller diode.
     - error_low and thd at fast_hot; headroom_saturation and
       headroom_nmos_diode at slow_cold.
   * - R12
     - A deselected set left on the gate node beside a high set of equal
       area puts about 1400 um2 (4.6 pF) on an OTA load node, so the OTA2
       load pole at 25 nA falls to about 16 kHz; the high-set gates on the
       chain-2 sink gate double the modulator's sideband lag in the low
       range.
     - serious
     - Deselected sets leave the gate node through a pass device and a
       pull-down; the high set is sized from the pole budget.
     - bandwidth_in1 and bandwidth_in2 at every corner; product_typical.
   * - R13
     - A switch stack of about 25 kOhm at slow_cold drops 2.5 mV at 100 nA
       in the sink path, which the sink at V_DS = 2.1 UT feels and the
       saturated copy does not, so the high-range product comes out 5.5% of
       full scale high.
     - serious
     - No series switch in the high-range sinks and copies; deselected,
       their gates are grounded and their leakage cancels between sink and
       copy; series switches only where the current is low.
     - error_high at every corner; the deselected-unit leakage row at
       fast_hot.
   * - R14
     - At (-40, +40) nA, slow_cold, 0.75 V, OTA2's device on vcm carries
       81 nA at a V_SG near 0.41 V, which leaves the tail source 0.08 V
       (3.4 UT), so T2 and the product drop by 4 to 8% of full scale.
     - serious
     - The DTMOS pair switches with the range, ten times the W/L in the
       high range, with its well capacitance counted on x.
     - headroom_tail at (-40, +40) nA; headroom_saturation at the grid
       corners of both ranges; error_high at slow_cold.

Departures of the first cut
---------------------------

The first cut departs from the plan in three places: outsum is a plain NMOS
diode mirror rather than a regulated input at sum, the range switch is one
PMOS in series with nine master units, and vcm comes from two stacked NMOS
self-cascodes. A reviewer who had no part in the design worked cases through
each, by hand and with schematic runs of the benches and of standalone decks
of outsum and bias on the kit's models. The range switch held; the other two
did not, and their findings wait for the range-selected units.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - outsum at fast_hot, low range: with no regulation, sum sits at 50 mV
       (1.7 UT) for 0.8 nA, so the copy at 0.3 V runs 123 to 211 pA high,
       an offset of -4.9% of full scale and -6.6% at the grid corners against
       the plan's 0.6%.
     - serious
     - outsum is now two short-unit stacks of one geometry with no drain
       loop (R31). Its copy still reads +1.21% at 4.5 nA at fast_hot in the
       outsum_point bench (schematic), so error_low at fast_hot stays
       pending.
     - grid_low at fast_hot.
   * - R16
     - Divide mode: the outsum diode carries 35 to 37 nA, where the 9.9/10 um
       DIBL trim chosen for the low range leaves the copy 229 to 292 pA low,
       so the quotient comes out 4.6 to 8.8% high from outsum alone.
     - serious
     - Short-unit outsum stacks. The outsum_point bench (schematic) gives
       at most -0.18% at 90 nA at slow_cold in the high range, about 0.41%
       of full scale.
     - divide_transistors at every corner.
   * - R17
     - Headroom at slow_cold, (+40, -40) nA: sum follows the diode up to
       375 mV, which leaves OTA2's output device 71 mV (3.0 UT); sum at
       83 mV sets the least NMOS diode level (3.53 UT) at (40, 40) nA.
     - minor
     - Short-unit outsum stacks; the headroom bench now counts the selected
       pair's own drains, so sum is judged as the load copy's drain.
     - headroom_saturation and headroom_nmos_diode at slow_cold.
   * - R18
     - The outsum transfer alone has its -3 dB point at 46 to 64 kHz in the
       high range, against 150 kHz for each pole, which caps the product near
       38 kHz with the other poles on budget.
     - minor
     - Short-unit outsum stacks. The outsum_point bench (schematic) puts
       the pole at 32 nA at 69 kHz at slow_cold and 57 kHz at fast_hot.
     - bandwidth_in1 and bandwidth_in2 at every corner.
   * - R19
     - vcm scales with the range: 267 mV at slow_cold and 328 mV at ss,
       0.75 V, 70 C in the high range, which leaves the tail source 84 mV
       (3.6 UT) and 62 mV (2.1 UT) at (-40, +40) nA, and T2/T3 drops 2.5 and
       11.4%.
     - serious
     - vcm comes from three stacked short-unit self-cascodes on feeds that
       do not scale with the range, and the pair switches with the range.
       The vcm_level bench (schematic) gives 316 and 383 mV in the high
       range at slow transistors, 0.75 V, 0 and 70 C.
     - headroom_tail; headroom_tail_slow_hot from the crossing runs.
   * - R20
     - vcm at fast_hot is 168 mV (5.7 UT), because the 0.6/10 top devices pass
       about 0.68 nA at V_GS = 0 at ff and 70 C, so x falls to 114 mV
       (3.9 UT) at I_in1 = +4 nA, under the 4 UT rule for the OTA1 load copy.
     - minor
     - Short-unit self-cascodes with three-unit tops. The vcm_level bench
       (schematic) gives 309 mV (low range) and 374 mV (high range) at
       fast_hot.
     - headroom_saturation at fast_hot.
   * - R21
     - The range switch is off only with the pin at vdd: at range = vdd -
       0.1 V (ff, 70 C, 0.85 V) the high-range I_B1 falls by 6.3%, at
       vdd - 50 mV by 1.3%.
     - minor
     - An inverter in bias makes lo for the switches, and a hold device
       keeps the nine units' drain at vdd while they are off. The pin
       itself still gates the master switch and the hi side of every pair
       switch (R34).
     - None yet; no bench drives range below vdd.

Short-unit core
---------------

R22 to R26 came from the review of the landed circuit, and R27 to R31 from
a reviewer of the revised plan who had no part in it. Each fix was taken
into the core before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The loop bench's AC run at I_in1 = +4 nA, low range, fast_hot started
       from ngspice's transient fallback, and its post accepted it.
     - serious
     - The loop post refuses a fallback operating point, as the DC benches
       do. Every bench on the top now starts from a seed solved at its own
       corner, and the settling runs pull x to the rail in the transient
       instead of holding it there in the operating point, which fell back
       at slow_cold.
     - The loop, settle_low, settle_high and loop_steps benches at three
       corners; tests loop-1 to loop-6, settle-1 to settle-5 and
       loop_steps-1 to loop_steps-5. Broken at OTA1's inverting input, the
       loop left a second loop through vcm closed and read negative at
       typical and fast_hot, so the return ratio is now taken by double
       injection at OTA1's output (loop sign note).
   * - R23
     - A range change with a 1 us edge through 1 kOhm stopped the transient
       about 86 us later at slow_cold ('timestep too small', node iref).
     - serious
     - A range-change bench with rows on the settled output in each range.
       The hold on the master switch node conducted together with the
       switch during each edge, so it now draws through a copy of the
       master.
     - range_change_low and range_change_high at every corner; tests
       range_change-1 to range_change-9.
   * - R24
     - The divide case came out 9.3 to 14.7% high at I_B1 = 60 nA, because
       OTA1's 2/10 pair left weak inversion as its tail rose.
     - serious
     - A 10/2 high-range pair.
     - divide_transistors at every corner.
   * - R25
     - Low range, I_in1 = 0, I_in2 = 3 nA: +0.54 nA out at fast_hot, from
       the 1/20 load diodes and long-unit sinks in triode.
     - serious
     - Short-unit NMOS stacks in the loads, outsum, input and chains.
     - grid_low at fast_hot; the offset bench for the datasheet.
   * - R26
     - The README's table came from a variant's run, and the ota cell row
       allowed 12% of offset because the old loads copied 10% high.
     - minor
     - The table is rebuilt from the sign-off run of the committed sources;
       the ota_offset bound is tightened to 3%.
     - CI's sign-off run; the ota cell's own sign-off.
   * - R27
     - A deselected pair with a floating source passes current from x into
       n1 at fast_hot (up to 0.5 nA at the output in the low range).
     - serious
     - Tail and drain switches for each pair, with the deselected drains
       held at the pair's own source.
     - pair_off_leakage at fast_hot (at most 10 pA); grid_low and loop at
       fast_hot.
   * - R28
     - A 2/10 low-range pair takes 312 mV of V_SG at 8 nA at slow_cold.
     - serious
     - A 4/10 low-range pair.
     - headroom_dtmos_vsg, with the largest V_SG printed per range
       (vsg_low_mv, vsg_high_mv); tests headroom-2 to headroom-4.
   * - R29
     - The high range's vcm window is 0.28 to 0.36 V at 0 C and 0.34 to
       0.39 V at 70 C, so a flat vcm fails the slow, hot crossing.
     - serious
     - A PTAT vcm from feeds that do not scale with the range, centred on
       the window that the ota_window bench measures with the switches in
       place.
     - headroom at slow_cold and at slow transistors, 0.75 V, 70 C, both
       (+-40, +40) cases, printing vcm per range.
   * - R30
     - outsum's node sets the high-range bandwidth, and one NMOS geometry
       cannot put it at 150 kHz.
     - serious
     - outsum's pole budgeted first; its pole at 32 nA is printed by the
       outsum_point bench.
     - bandwidth_in1 and bandwidth_in2 at every corner.
   * - R31
     - outsum's copy drain cannot be held at its diode's level, because sum
       sits above 0.2 V in the high range.
     - serious
     - No drain loop on outsum; its DIBL error is carried in the budget.
     - outsum_point at slow_cold in the high range; grid_high.

Departures of the short-unit core
---------------------------------

The core as built departs from the plan in six places: single 1/0.65 pair
switches, one load geometry that cannot meet the NMOS diode headroom at the
low-current edge, a vcm generator with range-switched feeds and an NMOS
switch on vcm, the range inverter and master hold, regulated chains with
their own comparators, and outsum without a drain loop. A reviewer who had
no part in them worked cases through each with schematic runs of the
project's benches and standalone decks on the kit's models.

The NMOS switch on vcm moves vcm by 0.05 mV at fast_hot when off, the switch
drops stay under 17 mV in the high range at slow transistors, 0.75 V, 70 C,
the off pair draws 7.1 pA (low range) and 4.6 pA (high range) from x at
fast_hot, the load-headroom claim holds for three stack geometries, and
outsum's DIBL error is 0.41% of full scale in the high range at slow_cold.
The faults are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - The range-change transient stopped at 4.0003 ms ('timestep too
       small', node iin1) at typical and fast_hot, and at slow_cold its
       operating point fell back to a dead state (vcm 16 mV) and the run
       stopped at 0.82 ms.
     - serious
     - The hold now draws through a copy of the master, which cleared
       typical and fast_hot. At slow_cold the bench now starts from a
       seeded DC operating point and steps at 2 us, and its transient runs
       through both edges (0.0135% and 0.0005%, seeded schematic run of
       input and outsum with the other cells extracted).
     - range_change_low and range_change_high at every corner.
   * - R33
     - vcm mismatch, 30 seeds at ss, 0.75 V: sigma 12.7 mV at 70 C (6 of 30
       outside the high range's 0.36 to 0.39 V) and 13.3 mV at 0 C, from
       0.075 um2 units.
     - serious
     - Open. Each self-cascode from an array of the same W/L, for example
       4 in parallel by 4 in series, for about 3 mV sigma.
     - None yet; no bench runs vcm with mismatch.
   * - R34
     - With the range pin at vdd - 0.1 V at fast_hot, the master switch
       passes about 0.3 nA and I_B1 falls by 6.4%; with the pin at 0.1 V the
       low-range drain switches leave the pair 84 mV against 94 mV at ss,
       0.75 V, 0 C.
     - serious
     - Open. A second inverter in bias to restore hi, and every switch
       driven from hi and lo, never from the pin.
     - None yet; no bench drives the range pin away from the rails.
   * - R35
     - Chain 2 at fast_hot, low range: the 12/10 PMOS diode sits at 81 mV
       (2.7 UT) at 1 nA, so the chain gain is +7.5% at 1 nA against -2.9%
       at 5 nA, about 2.5% of full scale at (+-4, -4) nA.
     - serious
     - Open. A lower-W/L PMOS diode and tail that keep 4 UT at 1 nA, or the
       cascode current returned on the NMOS side.
     - error_low and thd at fast_hot.
   * - R36
     - The pair_off bench holds vcm at 0.2 and 0.35 V, where the generator
       gives 0.374 V in the high range at fast_hot; a rerun at 0.309 and
       0.374 V fell back to a transient.
     - minor
     - Open. The bench at the generator's own levels.
     - pair_off_leakage at fast_hot.

Model with single-input terms
-----------------------------

The model now adds to the gain, saturation and pole of each range a term in
I_in1 alone, a term in I_in2 alone and an output offset, all from the block
runs. A reviewer who had no part in the change worked cases through the
model, its testbench and the model bench, with Icarus runs of the model at
hand-chosen figures and the data of the model bench runs at the three
corners on the sources of commit 1bce430 (all five cells extracted). No
ngspice run was made for the review.

These cases held:

- Every added term comes from the block runs of the same corner (core
  passes, outsum, input, chain 2 and the bias output), never from the
  top's full-scale points. The only figure of the top that reaches the
  block runs is sum at zero input, which the balance run holds, and in the
  model note's run it moved fullscale_error_pct by 0.0015% at typical.
- With the three terms at zero the model is gain·I_in1·I_in2/I_B1 with
  its clamps and pole (3.848 nA at 10 and 20 nA in the high range with the
  typical gain). The I_in1 term scales with I_in1/I_B1, as the product
  does, and the I_in2 term and the offset do not depend on I_B1.
- The model reproduces the typical divide run (17.236%), holds 18.29 nA
  without a NaN with I_B1 driven from -1 to 1 nA, and stops at out_max
  (40.05 nA) at -80 nA on both inputs.
- The planted fault still inverts the top, and no block run includes the
  top's netlist. The added terms reach at most 10.3% of full scale at a
  corner (fast_hot, low range), far from the inversion of about twice full
  scale, and the model note's fault run gave 206.5% at typical with them.
- The bench stops with an error on a failed ngspice run, a log with a
  transient fallback or an error line, a table with a missing row or a
  non-numeric field, and a $fatal in vvp (exit status 1).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - High range, typical: at I_in1 = +40 nA, I_in2 = 0 the top gives
       -0.086 nA and the model -0.593 nA, at I_in1 = 0, I_in2 = +40 nA
       -0.284 against -0.631 nA, and at zero input -0.016 against
       -0.061 nA. At fast_hot the first point is -0.159 against -0.978 nA
       (-2.56% of full scale, where the gain-only model is within 0.50%).
       The fit through the four corners reads the even-order bends of the
       blocks at full scale as single-input terms: chain 2 gives T2 of
       10.04 and 88.94 nA about 49.84 nA, and the drive into x is -40.04
       and +38.98 nA. With the three terms taken from the top's axis
       points and the block gains kept, the high range's corners would be
       off by 2.88, 3.03 and 4.47%. In the divide case at the bias
       divisor (10 and 20 nA, typical) the model gives -15.5%, the
       gain-only model -3.5%, and an interpolation of the top's own points
       -10.1% (-15.0, -3.5 and -8.5% at slow_cold, -28.0, -6.5 and -14.4%
       at fast_hot). The low range holds: the top passes -0.126 nA of
       I_in2 alone at 4 nA against the model's -0.129 nA.
     - serious
     - Open. Walk the core to the axis points as well and take the three
       terms there, and carry the full-scale bend of chain 2 and of the
       input copy in the gain or saturation of each range. Until then the
       model note should call the high range's terms a fit of the corners,
       not single-input terms.
     - The model against every point of the top sweeps (R38).
   * - R38
     - model_agreement judges four points per range, and the gain and the
       three added terms pass exactly through four points, so the figure
       is the linearized block chain against the top and cannot see an
       error of the model's form. At typical in the high range the core's
       corners through outsum give 31.824725, -30.807837, -30.883648 and
       29.621701 nA, which are the model's points within 0.00001 pA. The
       top sweeps already hold 15 points per range (I_in1 at 0, +-FS/2 and
       +-FS with I_in2 at 0 and +-FS). Over them the model's worst is
       -1.19 and -1.69% (low and high range, typical), -1.41 and -2.00%
       (slow_cold) and -2.35 and -2.56% (fast_hot), against 8.00, 3.92,
       8.28, 3.82, 11.3 and 5.89% for the gain-only model.
     - minor
     - Open. Print the model's worst difference over every point of the
       top sweeps beside fullscale_error_pct, which needs no further
       simulation.
     - None yet.
   * - R39
     - The model note's tables give input and outsum from their
       schematics, but the bench now simulates all five cells extracted.
       The runs on 1bce430 give fullscale_error_pct 0.503, 0.721 and
       1.015% and divide_error_pct 17.2, 16.5 and 31.6% (typical,
       slow_cold, fast_hot) against the note's 0.48, 0.70 and 1.03% and
       17.2, 16.5 and 31.5%, and the tails layout has changed since.
     - minor
     - Open. Rerun the model bench on the present sources and replace the
       tables, naming the run.
     - model bench at every corner.

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R40
     - The datasheet gave an earlier circuit's figures as the macro's, and
       the product rows (a per-line phasor error) read as an error in time.
     - minor
     - Earlier figures removed and the product figure defined.
     - No run.
