# muldiv datasheet

muldiv is a current-mode multiplier/divider for the always-on telemetry domain. It forms I_out = I_in1·I_in2/I_B1 from three identical DTMOS OTAs on the IHP SG13G2 low-voltage devices and runs from a 0.75 to 0.85 V rail over 0 to 70 C. The low range works on 5 nA of bias with a full scale of 3.2 nA, and the high range, selected by the range pin, on 50 nA with 32 nA. I_B1 leaves the macro at ib1_out and returns at ib1_in, so an outside divisor current on ib1_in turns it into a divider.

This datasheet states what the circuit did in the runs below. It misses several of the specification's limits, worst at fast_hot, and every miss is printed below at the corner where it falls.

## Runs

Every figure below names one of these runs. Every bench on the top simulates all five cells from their extracted layouts (capacitance only).

| Run | Command | Netlist |
|---|---|---|
| S | the sign-off run of `.ci/run` on a clean clone of commit ae59545, as recorded in the readme's Results section | all five cells extracted |
| P | `make pnp`, ngspice on sweep/pnp.sp with the kit's pnpMPA model alone | device model |

The commits after ae59545 change documents, the reasons on the pending list, the long records on the model and where the layout scripts keep their shared procedures, and none of them changes the circuit, a bench or a row. The datasheet's own benches (divide_wave, noref, noise and offset, which `make datasheet-runs` runs) and the output offset over mismatch have not been run on the committed sources, and no curve has been drawn from them. The sections below say where a figure is missing for that reason, and the pending list carries those runs as datasheet-runs.

## Pins

Input currents are positive into the pin, and the output current is positive out of the pin.

| Pin | Type | Function |
|---|---|---|
| iin1 | current input | First factor, ±4 nA (low range) or ±40 nA (high range). A regulated input holds the pin near 2.5 U_T |
| iin2 | current input | Second factor, same ranges as iin1, held the same way |
| ib1_out | current output | I_B1 from the bias distributor, 5 nA or 50 nA. Tie to ib1_in to multiply, or return to vss to divide |
| ib1_in | current input | Tail current of OTA1, from ib1_out or from an outside divisor source |
| iout | current output | I_in1·I_in2/I_B1, into the integrator input near 0.3 V |
| iref | current output | 5 nA drawn from the pin by the reference, which sets every bias |
| range | logic input | Low selects 5 nA of bias, high (vdd) selects 50 nA |
| vdd | supply | 0.75 to 0.85 V |
| vss | ground | Substrate and every NMOS bulk |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 0.75 | 0.8 | 0.85 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference current, iref | | 5 | | nA |
| I_in1, I_in2, low range | -4 | | 4 | nA |
| I_in1, I_in2, high range | -40 | | 40 | nA |
| Full scale of I_out, low / high range | | 3.2 / 32 | | nA |
| Divisor on ib1_in, high range | 40 | | 60 | nA |
| Output node voltage | | 0.3 | | V |

Every testbench drives the inputs through a sensor of 1 GOhm and 100 fF to ground, draws iref through 100 GOhm and 100 fF, drives range through 1 kOhm, and loads iout with 0.3 V and 200 fF. The corners are typical (tt, 0.8 V, 27 C), slow_cold (ss, 0.75 V, 0 C, passives and HBT wcs) and fast_hot (ff, 0.85 V, 70 C, passives and HBT bcs).

The input pins stay at or below 76.2, 70.4 and 85.7 mV at typical, slow_cold and fast_hot at the grid corners of both ranges (headroom bench, run S), under the 100 mV that keeps the sensor loss within its budget.

## Performance

Run S, all five cells extracted. Status is the sign-off's, and every missed row stands on the project's pending list.

The product rows give the worst error of one spectral line of the output against the ideal product (the sidebands at 950 and 1050 Hz of 0.9 nA each, and the 50 Hz and 1 kHz lines of zero), taken as the magnitude of the line's phasor difference in percent of the 3.2 nA full scale. The error of the output in time is larger, because the sidebands lag and the errors of the separate lines add at some instants. The grid rows (error_low and error_high) are signed against the ideal product and give the worst magnitude over the 9 × 9 grid in percent of full scale.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| product_typical, modulator line error | ≤ 8 % | 6.20 | | | met |
| product_corners, modulator line error | ≤ 8 % | 6.20 | 5.84 | 7.15 | met |
| error_low, ±4 nA grid | ≤ 8 % | 10.5 | 9.67 | 25.9 | missed at every corner |
| error_high, ±40 nA grid | ≤ 8 % | 7.72 | 7.95 | 11.6 | missed at fast_hot |
| feedthrough, mean - 3 sigma / mean + 3 sigma, 30 samples | ±15 % | -15.8 / +11.6 | | | missed on the low side |
| thd | ≤ 2 % | 0.72 | 0.74 | 1.20 | met |
| bandwidth_in1, high range | ≥ 40 kHz | 71.8 | 76.0 | 64.4 | met |
| bandwidth_in2, high range | ≥ 40 kHz | 61.3 | 65.6 | 54.9 | met |
| loop_stability, OTA1 phase margin | ≥ 60 deg | 72.4 | 72.3 | 76.9 | met |
| ripple_10k | ≤ 64 pA | 51.1 | 49.6 | 42.9 | met |
| ripple_100k (stretch) | ≤ 64 pA | 149 | 148 | 147 | missed, gates nothing |
| quiescent_power | ≤ 65 nW | 64.4 | | | met |
| divide_transistors, project row | ≤ 5 % | 9.68 | 8.57 | 14.3 | missed at every corner |
| model_agreement, model against extracted transistors | ≤ 3 % | 0.51 | 0.72 | 1.02 | met |
| divide_model (stretch), model | ≤ 5 % | 17.2 | 16.5 | 31.6 | missed, gates nothing |

The 30 feedthrough samples lie from -11.4 to +6.2 % of full scale, and every one reached a DC operating point. The two model rows come from the model bench of run S, which compares the real-number model with the top. model_agreement is the worst of both ranges at the four full-scale points of each. In the high range the model's added terms are fitted through those same four points, so the row cannot see an error of the model's form (design review R37 to R39), and the pending list keeps that open as model-form.

The specification holds feedthrough, thd and quiescent power on schematic transistors. Run S simulated them, like every other row, with all five cells extracted. The pending list gives the cause of each miss as far as it is known, with the design note that analyses it.

## Curves

The transfer, grid-error, bandwidth, ripple, divider and noise curves are drawn by `make plots` from the data of `make datasheet-runs`, which has not been run on the committed sources, so this datasheet shows none.

## Divider

In the high range with I_in1 = 10 nA and I_in2 = 20 nA, a divisor current on ib1_in replaces I_B1, with ib1_out returned to vss. The divide bench of run S drives 40, 50 and 60 nA into ib1_in through a bench sensor and takes the worst error of I_out against 200 nA²/I_B1, in percent of the ideal quotient.

That figure is divide_transistors in the performance table, a project row that is missed at every corner and follows error_high (pending list). The specification's stretch row for the divider, divide_model in the same table, is on the model, whose bench judges the second period of a 250 Hz triangle from 40 to 60 nA. The triangle on the transistors (divide_wave bench) has not been run on the committed sources, so no figure of it is given.

## Output offset

The output offset with both inputs at zero, by range and over mismatch (offset bench and `make mismatch`), has not been run on the committed sources, so no figure is given.

## Output noise

The output noise is estimated by the noise bench from ngspice's .noise at the low-range operating point, and that bench has not been run on the committed sources, so no figure is given.

## No reference

The noref bench, which solves the macro with the reference source off, has not been run on the committed sources, so its behaviour without a reference is not stated here. The macro holds no reference monitor.

## Parasitic PNP of the DTMOS sources

Each DTMOS source is a P+ diffusion in an n-well tied to the gate, so V_SG forward-biases a vertical PNP to the substrate, which the PSP models leave out (design review R9). We estimate it from the kit's pnpMPA model at 70 C and its bcs corner (the fast_hot HBT setting), taking the well at the substrate level (run P).

| V_SG | Emitter current per um² at 70 C |
|---|---|
| 292 mV | 2.2 pA |
| 359 mV | 18.6 pA |
| 380 mV | 37.1 pA |
| 410 mV | 100 pA |

The largest DTMOS V_SG in run S is 237, 295 and 161 mV at typical, slow_cold and fast_hot (headroom_dtmos_vsg, within its 300 mV row), so only slow_cold comes near the first line of the table, and it runs at 0 C rather than 70 C. A third to a half of the emitter current returns to the well, which is the gate node (x for one device of each pair), and the rest goes to the substrate. The estimate per device for the present pairs (4/10 and 10/2) has not been run. The pnpMPA device is a drawn vertical PNP and not a DTMOS source, so the figures are an estimate of the order of magnitude and not a model of the macro.

## Layout

bias, ota, tails, input and outsum are drawn from the kit's device generators by Magic Tcl scripts, and each has its own sign-off configuration with DRC, LVS and extraction. The areas are the bounding boxes of the GDS that `make layout` builds from the committed scripts. The wiring capacitance is that of each extracted cell as the layout flow note and the note on supply ripple at 10 kHz record it, and the bias cell's has not been read since it was redrawn. The top level is not drawn, so the macro has no total area yet.

| Cell | Area | Wiring capacitance | Instances in the top |
|---|---|---|---|
| bias | 30671 um² | not read | 1 |
| ota | 12743 um² | 259 fF | 3 |
| tails | 35326 um² | 1615 fF | 1 |
| input | 11356 um² | 457 fF | 1 |
| outsum | 1609 um² | 154 fF | 1 |

The pictures are drawn by `make pictures` from the GDS that `make layout` builds.

![bias](layout/bias.png)

![ota](layout/ota.png)

![tails](layout/tails.png)

![input](layout/input.png)

![outsum](layout/outsum.png)
