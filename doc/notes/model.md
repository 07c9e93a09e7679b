# Real-number model

The model in model/muldiv.sv forms

    r = clamp(I_in1/I_B1, −1, 1)
    I_out = gain · r · I_in2 + feed1 · r + feed2 · I_in2 + offset, clamped to [out_min, out_max], through one pole

with one set of figures for each range, chosen by the range pin. I_B1 is whatever enters ib1_in. ib1_out gives the bias cell's I_B1, so tying the two makes the multiplier and driving ib1_in makes the divider. The ratio stops at ±1 because OTA1 can sink no more than its tail, and the pole is applied as the exact step response of one pole at every update (step_s). Every figure is a parameter without a default, so a missing one stops the elaboration.

The terms in I_in1 alone, in I_in2 alone and the offset are there because OTA2 and OTA3 cancel their tails only as far as their short-unit loads match at the sum level. On the short-unit core the transistors pass about 3% of I_in2 alone in the low range, and no single gain comes within 6.3% of full scale of them at typical (attempts below).

## Figures from the block runs

The command bench `model` (benches/model.tcl) runs at each corner. It never fits the top. Each block runs alone in ngspice with ideal sources at the currents and node voltages that its neighbours set in the top:

- bias: output currents with each output held near its level in the top, vcm, vbl and the master gate voltage;
- OTA core at nominal tails: the tail node levels;
- tails: T1/I_B1 for chain 1 and the slope of T2 over ±FS of I_in2 for chain 2, with the tails held at those levels;
- outsum: the slope of I_out over ±FS of the product, the output at I_0 alone, the class-A limit (diode current zero, which gives out_max), the output when OTA2 and OTA3 push all of T2 + T3 into sum (out_min), and the sum level against the current into it;
- input block and core, each against a swept x: x sits where the copy's current meets the current that OTA1 returns, which gives the net drive into x at ±FS of I_in1;
- OTA core with those drives and tails, three ota instances with OTA1 fed back on x and sum held where outsum puts it for the current that the core delivers at each corner: all four terms of the bilinear surface through the four corners.

The gain is the product of the block gains, divided by chain 1's. With the core's terms per ampere of drive into x (c_x) and of T2 (c_T) and its current at the centre (c_0):

| Figure | From the block runs |
|---|---|
| feed1 | −output_gain · c_x · input_gain · I_B1 |
| feed2 | −output_gain · c_T · chain2_gain |
| offset | outsum output at I_0 alone − output_gain · c_0 |

The pole is the −3 dB point of the slower of the two block cascades in AC (input block, core and outsum for iin1, chain 2, core and outsum for iin2), with the other input at half scale as in the bandwidth bench.

### Operating points

Every block deck and the top must reach a true DC operating point, and the bench refuses any log that shows the transient fallback. The bench first solves the seeds of the benches on the top (dc-convergence note, operating points on the short-unit core): the top at zero input at the run's own corner in each range, every node voltage kept. Every block run then starts from the seeds of its own range, mapped onto its nodes:

| Run | Seeds taken from the top |
|---|---|
| bias | bias instance, iref, vcm, vbl, lo |
| balance, core passes | the three OTA instances, x, the three tails |
| xload | the three OTA instances, the three tails |
| tails | tails instance, ib1, iin2 and ib3 as the chain inputs |
| input | input instance, iin1 as the pin |
| outsum | outsum instance, sum |
| top | every node |

Nodes that a block deck drives from a voltage source (x in xload, the tails in the tails deck, sum in the core) take no seed, because a guess there leaves the source's current undetermined. The core passes and the xload sweeps take the tails and x of the balance run in place of the top's. The block decks held hand-written guesses from the typical corner before, and the top started from what the block runs had solved. With those, balance_high fell back to a transient at typical in the clean-clone sign-off run.

Three further rules keep the runs near the seeds and on a DC path:

- The balance run holds sum at the top's own level at zero input, taken from the seeds, where it held it at vcm. At fast_hot the top puts sum 165 mV under vcm, and with sum at vcm the seeded balance run of the low range fell back to a transient.
- Each x sweep starts at balance and runs one way, in an ngspice run of its own. A sweep from 0.15 V above vcm found points in the starved load branches where Newton, gmin and source stepping all failed, and a second sweep in the same run starts from the end of the first, which lost the first point at slow_cold.
- The xload and core runs use abstol = 100 fA. Under 10 fA the seeded sweep below vcm (xload_low_down) lost a point where OTA1 starves, at typical and at slow_cold. ngspice then restarts that point from the seeds, and gmin and source stepping failed there, so it fell back to a transient. At slow_cold the sweep then stayed on a wrong solution from 0.252 V down to 0.158 V, up to 51 pA above the curve (3.96 against 3.92 nA at 0.22 V, where a fresh operating point from the seeds gives 3.917 nA). At 100 fA every point converges from the one before, and the points that both runs solved agree within 10 fA. Under 10 fA the second core pass of the high range at fast_hot fell back too. At 100 fA it converges in 1.5 s, and the first pass, which converged under both, moves its corner currents by 24 fA at most.

The core passes hold sum where outsum puts it. The first holds it at outsum's level for the full-scale product of each sign, the second at the level for the current that the first delivered, and the third at the secant of the first two at each corner, because the second overshoots by about half. sum_moved_mv is what a fourth pass would still move sum by.

## Agreement on the short-unit core

The bench runs the top (fixture, bias, ota and tails extracted, input and outsum schematic) at the four full-scale points of each range and the model in Icarus at the same points. The figure is the worst difference in percent of that range's full scale. The gain floor is the least worst difference that a gain-only model would reach at those four points.

Runs of `signoff sim signoff/muldiv.toml model --corner CORNER`, two at a time, with the seeded block runs, bias, ota and tails extracted and input and outsum from their schematics. Every operating point of the block runs and the top was a DC one, and the only transient in the logs is the seed solver's own (its first high-range try at typical and slow_cold, and its settling transient of the low range at slow_cold):

| Corner | Low range (% of FS) | High range (% of FS) | fullscale_error_pct | Gain floor, low / high | divide_error_pct | sum_moved_mv, low / high |
|---|---|---|---|---|---|---|
| typical | 0.48 | −0.33 | 0.48 | 6.29 / 3.45 | 17.2 | 0.0003 / 0.00003 |
| slow_cold | 0.38 | −0.70 | 0.70 | 6.41 / 3.56 | 16.5 | 0.0001 / 0.00002 |
| fast_hot | 1.03 | 0.41 | 1.03 | 9.09 / 4.57 | 31.5 | 0.33 / 0.046 |

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gain_low, gain_high | 0.9886, 0.9650 | 0.9968, 0.9648 | 0.8917, 0.9348 |
| feed1_low, feed1_high (nA) | −0.091, −0.667 | −0.090, −0.730 | −0.071, −0.824 |
| feed2_low, feed2_high | −0.0327, −0.0143 | −0.0340, −0.0140 | −0.0456, −0.0196 |
| offset_low, offset_high (nA) | −0.040, −0.059 | −0.050, −0.029 | −0.094, −0.305 |
| pole_low_hz, pole_high_hz | 10681, 44089 | 11654, 47294 | 10602, 40191 |

model_agreement (3%) is met at the three corners. At typical the figures round to those of the run before the seeds, whose block runs converged from the hand-written guesses, and holding the balance run's sum at the top's level moved fullscale_error_pct by 0.0015% (0.4806% with sum at vcm). divide_model (5%, a stretch row) is missed at every corner, with divide_signed_pct negative at all three. We have not traced that error.

### Attempts

Attempts 1 and 2 are runs of benches/model.tcl outside signoff, with the same extracted netlists and the corner's models, temperature and supply written out by hand. Attempt 3 is the present bench, first run at typical only with the hand-written guesses and then seeded at the three corners.

1. Gain-only model, every deck at a DC operating point: 7.95% at typical (low range; 3.88% high) and 8.26% at slow_cold (3.79% high). The top's four low-range points at typical (2.864, −3.097, −3.213 and 3.267 nA at (+, +), (+, −), (−, +) and (−, −)) hold a product term of 3.110 nA, which the block gain matches within 0.3%, and besides it −0.130 nA in I_in2 alone, −0.072 nA in I_in1 alone and −0.045 nA of offset. No gain absorbs them, hence the floor of 6.3%.
2. The single-input terms and the offset from the core's four points, sum held at outsum's level for the full-scale product of each sign: 0.51% at typical and 7.96% at fast_hot (low range; 1.14% high). At fast_hot in the low range the core delivered 2.13 nA at (+, +) with sum held at 0.0895 V, the level for 3.2 nA, and the top gave 2.37 nA. The load copies on sum lose current in triode at that level.
3. sum held where outsum puts it for the current that the core delivers, in three passes: the figures of the table above.

## Planted fault

tests/faults/iin2_wrong_chain.patch wires iin2 to chain 3's input and I_B3 to chain 2's, which inverts the product in the top. The block runs do not include circuit/muldiv.spice, so the model keeps its figures and fullscale_error_pct measures the inversion. signoff sim has no option to apply a fault, so we ran `signoff sim signoff/muldiv.toml model` on a patched copy of the project:

| Run at typical | Low range (% of FS) | High range (% of FS) | fullscale_error_pct |
|---|---|---|---|
| without the fault | 0.48 | −0.33 | 0.48 |
| iin2_wrong_chain | 206.5 | 198.6 | 206.5 |

The seeds of the patched run come from the patched top, but they are only starting values, so the model's figures came out as in the clean run (gain_low 0.98865 in both). The transistors' full-scale outputs change sign (−2.98 nA at (+, +) in the low range). The other corners were not run with the fault.

## Earlier circuits

### Landed blocks

Figures from `make model` (signoff sim of the model bench at the three corners, extracted bias, ota and tails, schematic input and outsum):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gain_low | 0.983 | 1.003 | 0.626 |
| gain_high | 1.274 | 1.276 | 1.168 |
| pole_low_hz | 8235 | 8913 | 9499 |
| pole_high_hz | 17352 | 19095 | 15568 |
| out_min_low, out_max_low (nA) | −14.46, 4.03 | −14.33, 4.03 | −14.64, 3.91 |
| out_min_high, out_max_high (nA) | −169.2, 40.03 | −167.7, 40.14 | −164.4, 39.39 |
| ib1_low, ib1_high (nA) | 5.063, 50.14 | 5.048, 50.28 | 5.235, 49.64 |

The iin2 path sets the pole in every case. The high-range poles lie within 4% of bandwidth_in2 of the top (16.9, 18.5 and 15.1 kHz in the results table of the readme).

### Agreement with the transistors

The same bench runs the top (fixture and node guesses of the other benches, true DC operating points only) at the four full-scale points of each range and the model in Icarus at the same points. The figure is the worst difference in percent of that range's full scale. The gain floor is the least worst difference that any single gain would reach at those four points, and says what the model's form can do at all.

| Corner | Low range (% of FS) | High range (% of FS) | fullscale_error_pct | Gain floor, low / high | divide_error_pct |
|---|---|---|---|---|---|
| typical | 2.60 | −29.4 | 29.4 | 2.60 / 20.1 | 27.7 |
| slow_cold | 2.71 | −34.4 | 34.4 | 2.45 / 22.4 | 27.9 |
| fast_hot | −21.9 | 22.8 | 22.8 | 12.2 / 17.6 | 17.1 |

model_agreement (3%) is met in the low range at typical and slow_cold and missed everywhere else. The causes are in the transistors, not in the fit:

- High range. The input sink and its copy run in moderate inversion (high range note), so the net drive into x is +55.3 nA at I_in1 = +40 nA but −40.0 nA at −40 nA (typical), 7.6 nA off centre. The outputs at (+40, ±40) nA are therefore 8 to 13 nA larger in magnitude than at (−40, ±40) nA. At (+40, +40) nA OTA1 is near the end of its 56 nA tail and the output stops at the 40 nA class-A limit, which the model's out_max reproduces within 1% of full scale. An offset on I_in1 shows in the output in proportion to I_in2, and no gain can absorb it, hence the floor of 18 to 22%.
- Low range at fast_hot. The OTA load mirrors copy in triode at the low-current edge, and their leakage adds about +0.3 nA to the output whatever the sign of the product (fast_hot note). The floor is 12%. The gain from the blocks (0.626) is also 14% under the gain that reaches the floor (0.727), and we have not traced that part.
- Divide case. The model's quotient is high by its high-range gain (27.7% at typical). On the transistors the same offset into x roughly doubles the quotient at I_in1 = 10 nA (divide_transistors, 113% at typical), which the model does not show.

### Attempts

1. x held at vcm in the input run and sum at the outsum balance level in the core run (a draft of the bench, typical only): gain_low 1.016, low range 5.8% at typical. At full scale x sits about 55 mV above or below vcm, which the copy into x feels, and sum moves by 20 to 50 mV under the OTA2 and OTA3 outputs.
2. x held at the levels that the core reaches at nominal ±FS drive, sum at the outsum level for each sign of the product (first committed version of the bench): typical 2.77% low and 32.1% high, slow_cold 2.63% and 36.6%, fast_hot −26.8% and 26.7%. In the high range the core then ran OTA1 past its tail (x at −0.14 V) where the top holds x at 0.14 V.
3. x placed at the crossing of the copy's curve and the core's returned current (the present bench). x then lies within 1.3 mV of the top's x at ±FS of I_in1 in both ranges at every corner (0.345 and 0.139 V against 0.345 and 0.140 V at typical in the high range), and the figures are those of the table above.

The remaining misses need a different form, with an offset term on I_in1 and one on the output per range. The specification's model has gain, saturation and one pole, so we did not add them.

### Planted fault

tests/faults/iin2_wrong_chain.patch wires iin2 to chain 3's input and I_B3 to chain 2's, which inverts the product. On a patched copy (`signoff sim signoff/muldiv.toml model` at the three corners) fullscale_error_pct goes to 283.9, 286.1 and 261.3% at typical, slow_cold and fast_hot, against 29.4, 34.4 and 22.8% without it. The sign-off does not count it as caught, because model_agreement already fails without the fault, so it stands in the pending list until the row holds.

### After the regulated input copy

With the input's copy drain held at the pin (copy-drain regulation note), the model bench of `signoff run signoff/muldiv.toml` (bias, ota and tails extracted) gives:

| Corner | gain_low | gain_high | Low range (% of FS) | High range (% of FS) | Gain floor, low / high | fullscale_error_pct | divide_error_pct |
|---|---|---|---|---|---|---|---|
| typical | 0.980 | 0.968 | 2.36 | −3.23 | 2.33 / 2.14 | 3.23 | 3.39 |
| slow_cold | 0.997 | 0.965 | 2.53 | −3.70 | 2.19 / 2.74 | 3.70 | 3.58 |
| fast_hot | 0.682 | 0.912 | −18.0 | 4.90 | 11.7 / 4.00 | 18.0 | 8.98 |

The high range no longer carries the offset into x, so its gain floor falls from 18 to 22% to 2.1 to 4.0%, and the gain from the blocks lands within 1.1% of full scale of the best single gain at typical and slow_cold. model_agreement still misses: by 0.23 and 0.70% of full scale at typical and slow_cold, and at fast_hot through the low range's load leakage. The tables above and the records below are from the circuit before this change, and were not repeated. The planted fault now moves the figure to 188 to 200%.

## Long records

These records were rerun with the model as it now stands, on the parameters that the model bench printed in its seeded runs with all five cells extracted (`signoff sim signoff/muldiv.toml model` at each corner, before the tails redraw that keeps the comparator nodes apart from the rail). They were made with `tclsh sweep/records.tcl linearity|spectrum` on those run folders, which is what `make linearity` and `make spectrum` do after `make model`.

`make linearity` maps both inputs from −2 to +2 times full scale in 81 steps each, in each range, on the model at each corner. Inside full scale the worst error against the ideal product is −8.68, −8.33 and −20.6% of full scale in the low range and −7.12, −7.16 and −12.0% in the high range (typical, slow_cold, fast_hot). These follow from the gain and the single-input terms, which the four-corner fit sets (design review R37 and R38), so the map says little about the shape error of the transistors, which grid_low and grid_high measure. At I_in2 = FS/2 the output leaves the model's unclipped law once |I_in1| passes I_B1 (first map points 5.2 and 52 nA at typical and slow_cold, 5.4 and 50 nA at fast_hot). Over the map the output runs from −8.1 to 4.0 nA in the low range and from −78 to 40 nA in the high range at typical. The positive limit is the class-A limit of outsum.

`make spectrum` runs the low-range modulator case (3 nA at 50 Hz times 3 nA at 1 kHz) for one second after 100 ms of settling and takes every multiple of 50 Hz up to 5 kHz:

| Corner | 950 Hz | 1050 Hz | Lag at 950 / 1050 Hz | Largest other line |
|---|---|---|---|---|
| typical | −1.49% | −1.57% | 4.8 / 5.3 deg | 1000 Hz, −19.3 dB |
| slow_cold | −0.62% | −0.69% | 4.4 / 4.8 deg | 1000 Hz, −18.9 dB |
| fast_hot | −11.1% | −11.2% | 4.8 / 5.3 deg | 1000 Hz, −16.2 dB |

Sidebands are given against 3 nA · 3 nA / (2 I_B1) with the corner's I_B1, and the other lines against a sideband. The 1000 Hz line is the term in I_in2 alone, which passes the 1 kHz input straight to the output. The model holds no distortion term, so every other line is rounding. Five real poles in cascade lag more at 1 kHz than the single pole with the same −3 dB point, so the model's lag is smaller than the 10 degrees of the transistors in the modulator phase note.

## Run time

In the seeded runs above, two at a time on a machine shared with other runs, the model bench took 17.8 min at typical, 15.7 min at slow_cold and 2.5 min at fast_hot. The seeds take most of it: 12.7 and 13.7 min at typical and slow_cold, where the high-range seed needs the range ramp (and the low-range seed the settling transient at slow_cold), and 40 s at fast_hot. The block runs took 1.4 to 4.4 min and the top under a minute. The bench's limit is 40 minutes. Before the seeds it took 25 to 34 s a corner in the sign-off. The records outside CI take 10 s (linearity) and 3.7 min (spectrum, Tcl phasors) for the three corners.
