# muldiv datasheet

muldiv is a current-mode multiplier/divider for the always-on telemetry domain. It forms I_out = I_in1·I_in2/I_B1 from three identical DTMOS OTAs on the IHP SG13G2 low-voltage devices and runs from a 0.75 to 0.85 V rail over 0 to 70 C. The low range works on 5 nA of bias with a full scale of 3.2 nA, and the high range, selected by the range pin, on 50 nA with 32 nA. I_B1 leaves the macro at ib1_out and returns at ib1_in, so an outside divisor current on ib1_in turns it into a divider.

This datasheet states what the circuit did in the runs below. It misses several of the specification's limits, mostly at fast_hot and in the high range, and every miss is printed below at the corner where it falls.

## Runs

Every run below was made on the circuit before the drain of the input's copy was regulated (the copy-drain regulation note), before the short-unit NMOS stacks and the range-switched DTMOS pairs, and before input and outsum were drawn. None has been repeated since. The readme's results table gives the present circuit's figures from its own sign-off run; where the two differ, the readme's figures hold for the committed sources, and the high-range figures, curves and divide case here are those of the earlier circuit.

Every figure below names one of these runs. bias, ota and tails are simulated from their extracted layouts (capacitance only) wherever a run says extracted, and input and outsum from their schematics, as they were at the time.

| Run | Command | Netlist |
|---|---|---|
| S | `signoff run signoff/muldiv.toml` on the committed sources, as recorded in the readme's results | bias, ota, tails extracted; input, outsum schematic |
| D | `make datasheet-runs`, which is `signoff sim signoff/muldiv.toml divide_wave noref noise grid_low grid_high bandwidth ripple offset --corner typical,slow_cold,fast_hot -j 2 --out build/datasheet` | bias, ota, tails extracted; input, outsum schematic |
| M | `make mismatch`, the offset part (`signoff sim signoff/muldiv.toml offset --corner typical --samples 30 --schematic`), as recorded in the slow_cold mismatch note | schematic |
| P | `make pnp`, ngspice on sweep/pnp.sp with the kit's pnpMPA model alone | device model |

We repeated run S with the datasheet testbenches in the configuration (`signoff run signoff/muldiv.toml -j 2`, 12 minutes). The sign-off notes them as not run, because no row uses them, and its verdict and every figure are those of the readme's results (SIGNOFF OPEN). Run D repeats the testbenches of error_low, error_high, bandwidth_in1, bandwidth_in2, ripple_10k and ripple_100k and gives the same figures as run S to the printed digits.

The curves are drawn by `make plots` from the data of run D, with the gnuplot scripts beside them in doc/datasheet/. The PNG files are generated and committed with those scripts. The data is not committed.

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

The input pins stay at or below 91.2 mV at the grid corners of both ranges at every corner (headroom bench, run S), under the 100 mV that keeps the sensor loss within its budget.

## Performance

Run S, extracted bias, ota and tails. The error rows are signed against the ideal product and give the worst magnitude in percent of full scale. Status is the sign-off's, and every missed row stands on the project's pending list.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| product_typical, modulator error | ≤ 8 % | 6.47 | | | met |
| product_corners, modulator error | ≤ 8 % | 6.47 | 5.90 | 10.0 | missed at fast_hot |
| error_low, ±4 nA grid | ≤ 8 % | 5.5 | 4.1 | 42.8 | missed at fast_hot |
| error_high, ±40 nA grid | ≤ 8 % | 46.6 | 50.0 | 34.6 | missed at every corner |
| feedthrough, mean ± 3 sigma, 30 samples | ±15 % | -12.0 / +12.5 | | | met |
| thd | ≤ 2 % | 0.75 | 0.67 | 3.90 | missed at fast_hot |
| bandwidth_in1, high range | ≥ 40 kHz | 28.0 | 30.8 | 24.3 | missed at every corner |
| bandwidth_in2, high range | ≥ 40 kHz | 16.9 | 18.5 | 15.1 | missed at every corner |
| loop_stability, OTA1 phase margin | ≥ 60 deg | 74.4 | 73.4 | 75.9 | met |
| ripple_10k | ≤ 64 pA | 54.6 | 58.4 | 24.8 | met |
| ripple_100k (stretch) | ≤ 64 pA | 154 | 152 | 147 | missed, gates nothing |
| quiescent_power | ≤ 65 nW | 61.6 | | | met |
| divide_transistors, project row | ≤ 5 % | 113 | 114 | 109 | missed at every corner |
| model_agreement, model against extracted transistors | ≤ 3 % | 29.4 | 34.4 | 22.8 | missed at every corner |
| divide_model (stretch), model | ≤ 5 % | 27.7 | 27.9 | 17.1 | missed, gates nothing |

The two model rows come from the model bench of run S (figures from the real-number model against the top with extracted bias, ota and tails). model_agreement is the worst of both ranges. In the low range the model agrees within 2.60 and 2.71 % at typical and slow_cold, and misses at fast_hot (21.9 %). In the high range it misses at every corner, because no single gain can follow the offset that the input chain puts into x (the model note).

The specification holds feedthrough, thd and quiescent power on schematic transistors. Run S simulated them, like every other row, with the three drawn cells extracted. The design notes analyse the misses. At fast_hot the OTA load diodes sit near 0.4 U_T at the low-current edge, so the loads copy in triode (fast_hot note). In the high range the input and chain sinks work in moderate inversion and put about 15 nA into x, and the poles are set by gate areas chosen for the low range (high range note). The range-selected units that were meant to close both were built and tried, and did not land (range-selected units note).

### Transfer and error

![Output against I_in1](datasheet/transfer.png)

Output against I_in1 at I_in2 = 0, ±2 and ±4 nA (low range) and 0, ±20 and ±40 nA (high range), typical, run D, extracted. The dashed lines are the ideal product. The high range is worst at (30, ±40) nA, 44 to 47 % of full scale too large in magnitude, and its output stops near 39 nA, close to the 40 nA class-A limit of outsum (high range note). At zero I_in1 and I_in2 = ±40 nA it still carries about 5 nA, with the sign of I_in2.

![Error over the grid](datasheet/error.png)

Error over the 9 × 9 grid of both ranges at the three corners, run D, extracted. Each column of points holds the nine values of I_in2. The low range stays inside ±8 % at typical and slow_cold and reaches 42.8 % at fast_hot. The high range misses at every corner.

### Bandwidth

![Product bandwidth](datasheet/bandwidth.png)

Magnitude of I_out for a 1 nA sine on one input, the other at 20 nA DC, high range, run D, extracted. The ideal low-frequency gain is 20/50 (-8 dB). The in1 path sits at -6.4 dB and the in2 path at -3.6 dB at typical, which is the high-range gain error above. The dashed vertical line marks 40 kHz.

### Supply ripple

![Ripple against frequency](datasheet/ripple.png)

Output current for 10 mV peak on vdd, both inputs at 3 nA, low range, run D, extracted. The horizontal line is the 64 pA limit. It holds at 10 kHz at every corner. The output crosses it between 10 and 13 kHz at typical and slow_cold and near 35 kHz at fast_hot, so the stretch bound at 100 kHz is missed by more than a factor of two.

## Divider

In the high range with I_in1 = 10 nA and I_in2 = 20 nA, the divisor on ib1_in is a 250 Hz triangle from 40 to 60 nA, driven through a bench sensor with ib1_out returned to vss (divide_wave bench, run D, extracted). The triangle holds 40 nA for 1 ms and then runs two periods, and we measure the second. The error is signed against 200 nA²/I_B1 in percent of the ideal quotient at each instant.

| Figure | typical | slow_cold | fast_hot | Ideal |
|---|---|---|---|---|
| I_out at I_B1 = 40 nA (nA) | 10.2 | 10.2 | 9.9 | 5.0 |
| I_out at I_B1 = 60 nA (nA) | 7.1 | 7.1 | 7.0 | 3.33 |
| Worst error over the last period (%) | +113 | +114 | +109 | |

The output follows the shape of the quotient but at about twice its value. The rising and falling halves of the triangle differ by at most 0.4 % at typical, so the 250 Hz rate adds no visible lag. The static divide bench of run S, at divisors of 40, 50 and 60 nA, gives nearly the same (112.9, 113.6 and 109.0 %). The cause is the high-range chain offset into x and the DIBL trim of outsum (review R16 and the high range note). The project's row for the transistors (divide_transistors, 5 %) is missed, and the specification's stretch row for the divider is on the model.

![Divider transfer](datasheet/divide.png)

I_out against I_B1 over the last period of the triangle at the three corners, run D, extracted, with the ideal quotient dashed.

On the real-number model (divide_model, run S), the same triangle gives a worst error of 27.7, 27.9 and 17.1 % of the quotient at typical, slow_cold and fast_hot. That is the model's high-range gain (1.27 at typical), and it is far smaller than the error of the transistors, because the model's form holds no term for the offset into x.

## Output offset

With both inputs at zero, the output offset over 30 fixed-seed mismatch samples at typical is taken from the slow_cold mismatch note (run M, schematic). Every sample reached a DC operating point.

| Range | Mean | Sigma | Mean, % of full scale |
|---|---|---|---|
| Low (3.2 nA full scale) | 61 pA | 113 pA | 1.9 |
| High (32 nA full scale) | 874 pA | 845 pA | 2.7 |

Without mismatch, the offset bench of run D (extracted) gives the following at each corner.

| Range | typical | slow_cold | fast_hot |
|---|---|---|---|
| Low | 37 pA | 9 pA | 507 pA |
| High | 723 pA | 826 pA | 1001 pA |

The low-range offset at fast_hot is 16 % of full scale, which points to the load triode that also sets error_low there. Run M predates the doubled bias master capacitor and was not repeated.

## Output noise

This is an estimate from ngspice's .noise at the low-range operating point with both inputs at 3 nA (noise bench, run D, extracted). A unit-gain CCVS turns the current in the load source into a node voltage for .noise, and the output density is integrated from 1 Hz to 10 kHz.

| | typical | slow_cold | fast_hot |
|---|---|---|---|
| Output noise, 1 Hz to 10 kHz (pA rms) | 20.4 | 20.9 | 13.7 |
| Share of 3.2 nA full scale (%) | 0.64 | 0.65 | 0.43 |

The density falls from about 1.2 pA/√Hz at 1 Hz (flicker) to a floor near 200 fA/√Hz above 100 Hz at typical. The estimate includes the thermal noise of the bench's 1 GOhm sensors and 100 GOhm reference, which the application's own sensors replace. The band is a choice of this datasheet. The floor still holds at 10 kHz, so a wider band adds to the figure.

![Output noise density](datasheet/noise.png)

## No reference

With the reference source off (its 100 GOhm and 100 fF stay on iref), both inputs at 4 nA and the low range, the noref bench solves one operating point cold (run D, extracted).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| I_out | +55 pA | -8 pA | -12 pA |
| Rail current | 8.9 nA | -0.9 nA | 15.9 nA |
| iin1 / iin2 pin | 101 / 93 mV | 445 / 410 mV | 95 / 94 mV |
| vcm / x / sum | 93 / 2 / 3 mV | 9 / 242 / 40 mV | 52 / 11 / 17 mV |
| DC operating point | reached | not reached, transient fallback | reached |

Without a reference the output stays within 0.06 nA of zero at typical and fast_hot. With the reference, the same inputs give 3.02 nA at typical (grid_low, run D). Review R10 first expected about -I_in2. In this design the input regulators and the vcm and vbl generators lose their bias as well. At typical and fast_hot x and sum fall to near ground, so OTA2's output device is off and nothing reaches outsum. A lost reference therefore reads at the integrator as a product of zero, and iout cannot tell it from zero input. The macro holds no reference monitor.

At slow_cold ngspice found no DC operating point. A cold solution with and without operating-point guesses, and a DC ramp of the reference down from 5 nA, which lost its solution near 70 pA, all failed. The slow_cold column therefore comes from ngspice's transient fallback, which leaves slow nodes unsettled, and the negative rail current shows that it is not a settled state. We give it as a run that was made, not as a figure of the circuit.

## Parasitic PNP of the DTMOS sources

Each DTMOS source is a P+ diffusion in an n-well tied to the gate, so V_SG forward-biases a vertical PNP to the substrate, which the PSP models leave out (review R9). We estimate it from the kit's pnpMPA model at 70 C and its bcs corner (the fast_hot HBT setting), taking the well at the substrate level (run P). The DTMOS device (2/10 um in two fingers) has 0.68 um² of source diffusion, from the kit's own area formula for an even finger count. There are six such devices, two in each OTA.

| V_SG | Where the headroom bench prints it | Emitter, per um² | Emitter, per device | To substrate, per device |
|---|---|---|---|---|
| 292 mV | fast_hot, 70 C | 2.2 pA | 1.6 pA | 0.9 pA |
| 359 mV | typical, 27 C, taken at 70 C | 18.6 pA | 12.8 pA | 8.1 pA |
| 380 mV | slow transistors, 0.75 V, 70 C (crossings note) | 37.1 pA | 25.3 pA | 16.3 pA |
| 410 mV | slow_cold, 0 C, taken at 70 C | 100 pA | 68 pA | 44 pA |

The largest V_SG comes from the high range, where the device carries up to 81 nA, and misses the project's 300 mV row (headroom_dtmos_vsg). Even the bound of 410 mV taken at 70 C leaves 68 pA per device, under 0.1 % of that current. A third to a half of the emitter current returns to the well, which is the gate node (x for one device of each OTA), and the rest goes to the substrate. The pnpMPA device is a drawn vertical PNP and not a DTMOS source, so the figures are an estimate of the order of magnitude and not a model of the macro.

## Layout

bias, ota, tails, input and outsum are drawn from the kit's device generators by Magic Tcl scripts. Each has its own sign-off configuration with DRC, LVS and extraction. The runs above that say extracted used the extractions of bias, ota and tails only, because input and outsum were drawn after them. The top is not assembled yet, so the macro has no total area.

| Cell | Area | Wiring capacitance | Instances in the top |
|---|---|---|---|
| bias | 20560 um² | 772 fF | 1 |
| ota | 4131 um² | 152 fF | 3 |
| tails | 17578 um² | 724 fF | 1 |

![bias](layout/bias.png)

![ota](layout/ota.png)

![tails](layout/tails.png)
