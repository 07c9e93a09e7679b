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
     - headroom (largest DTMOS V_SG).
   * - R10
     - With no reference, T1 and T3 vanish while T2 = I_in2, so iout carries
       about -I_in2.
     - minor
     - None in the circuit, as no reference monitor is asked for; the
       datasheet states the behaviour. In this design the low-voltage inputs
       also lose their regulation current, so iout is not expected to follow
       -I_in2.
     - Open. A one-point run with both inputs at 4 nA gave iout = 0.016 nA
       at fast_hot; at typical and slow_cold ngspice reached no operating
       point without the reference, so the datasheet run is not made yet.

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
