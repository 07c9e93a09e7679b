# Real-number model

The model in model/muldiv.sv forms

    I_out = gain · clamp(I_in1/I_B1, −1, 1) · I_in2, clamped to [out_min, out_max], through one pole

with one set of figures for each range, chosen by the range pin. I_B1 is whatever enters ib1_in. ib1_out gives the bias cell's I_B1, so tying the two makes the multiplier and driving ib1_in makes the divider. The ratio stops at ±1 because OTA1 can sink no more than its tail, and the pole is applied as the exact step response of one pole at every update (step_s). Every figure is a parameter without a default, so a missing one stops the elaboration.

## Figures from the block runs

The command bench `model` (benches/model.tcl) runs at each corner. It never fits the top. Each block runs alone in ngspice with ideal sources at the currents and node voltages that its neighbours set in the top:

- bias: output currents with each output held near its level in the top, vcm, vbl and the master gate voltage;
- OTA core at nominal tails: the tail node levels;
- tails: T1/I_B1 for chain 1 and the slope of T2 over ±FS of I_in2 for chain 2, with the tails held at those levels;
- outsum: the slope of I_out over ±FS of the product, the class-A limit (diode current zero, which gives out_max) and the output when OTA2 and OTA3 push all of T2 + T3 into sum (out_min);
- input block and core, each against a swept x: x sits where the copy's current meets the current that OTA1 returns, which gives the net drive into x at ±FS of I_in1;
- OTA core with those drives and tails, three ota instances with OTA1 fed back on x and sum held at the outsum level for each sign of the product: the coefficient of the product term over the four corners.

The gain is the product of these gains, divided by chain 1's. The pole is the −3 dB point of the slower of the two block cascades in AC (input block, core and outsum for iin1, chain 2, core and outsum for iin2), with the other input at half scale as in the bandwidth bench.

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

## Agreement with the transistors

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

## Attempts

1. x held at vcm in the input run and sum at the outsum balance level in the core run (a draft of the bench, typical only): gain_low 1.016, low range 5.8% at typical. At full scale x sits about 55 mV above or below vcm, which the copy into x feels, and sum moves by 20 to 50 mV under the OTA2 and OTA3 outputs.
2. x held at the levels that the core reaches at nominal ±FS drive, sum at the outsum level for each sign of the product (first committed version of the bench): typical 2.77% low and 32.1% high, slow_cold 2.63% and 36.6%, fast_hot −26.8% and 26.7%. In the high range the core then ran OTA1 past its tail (x at −0.14 V) where the top holds x at 0.14 V.
3. x placed at the crossing of the copy's curve and the core's returned current (the present bench). x then lies within 1.3 mV of the top's x at ±FS of I_in1 in both ranges at every corner (0.345 and 0.139 V against 0.345 and 0.140 V at typical in the high range), and the figures are those of the table above.

The remaining misses need a different form, with an offset term on I_in1 and one on the output per range. The specification's model has gain, saturation and one pole, so we did not add them.

## Planted fault

tests/faults/iin2_wrong_chain.patch wires iin2 to chain 3's input and I_B3 to chain 2's, which inverts the product. On a patched copy (`signoff sim signoff/muldiv.toml model` at the three corners) fullscale_error_pct goes to 283.9, 286.1 and 261.3% at typical, slow_cold and fast_hot, against 29.4, 34.4 and 22.8% without it. The sign-off does not count it as caught, because model_agreement already fails without the fault, so it stands in the pending list until the row holds.

## After the regulated input copy

With the input's copy drain held at the pin (copy-drain regulation note), the model bench of `signoff run signoff/muldiv.toml` (bias, ota and tails extracted) gives:

| Corner | gain_low | gain_high | Low range (% of FS) | High range (% of FS) | Gain floor, low / high | fullscale_error_pct | divide_error_pct |
|---|---|---|---|---|---|---|---|
| typical | 0.980 | 0.968 | 2.36 | −3.23 | 2.33 / 2.14 | 3.23 | 3.39 |
| slow_cold | 0.997 | 0.965 | 2.53 | −3.70 | 2.19 / 2.74 | 3.70 | 3.58 |
| fast_hot | 0.682 | 0.912 | −18.0 | 4.90 | 11.7 / 4.00 | 18.0 | 8.98 |

The high range no longer carries the offset into x, so its gain floor falls from 18 to 22% to 2.1 to 4.0%, and the gain from the blocks lands within 1.1% of full scale of the best single gain at typical and slow_cold. model_agreement still misses: by 0.23 and 0.70% of full scale at typical and slow_cold, and at fast_hot through the low range's load leakage. The tables above and the records below are from the circuit before this change, and were not repeated. The planted fault now moves the figure to 188 to 200%.

## Long records

`make linearity` maps both inputs from −2 to +2 times full scale in 81 steps each, in each range, on the model at each corner. Inside full scale the map is bilinear by construction, so its worst error is the gain error alone: 1.65, 0.33 and −35.8% of full scale in the low range and −27.3, −27.5 and 16.9% in the high range (typical, slow_cold, fast_hot). At I_in2 = FS/2 the output leaves the law once |I_in1| passes I_B1 (first map points 5.2 and 52 nA, and 5.4 and 50 nA at fast_hot). Over the map the output runs from −7.9 to 4.0 nA in the low range and from −102 to 40 nA in the high range at typical. The positive limit is the class-A limit of outsum. The map says nothing about the shape error of the transistors, which grid_low and grid_high measure.

`make spectrum` runs the low-range modulator case (3 nA at 50 Hz times 3 nA at 1 kHz) for one second after 100 ms of settling and takes every multiple of 50 Hz up to 5 kHz:

| Corner | 950 Hz | 1050 Hz | Lag at 950 / 1050 Hz | Largest other line |
|---|---|---|---|---|
| typical | −2.32% | −2.47% | 6.4 / 7.1 deg | −211 dB |
| slow_cold | −0.23% | −0.36% | 5.9 / 6.5 deg | −209 dB |
| fast_hot | −37.8% | −37.8% | 5.5 / 6.1 deg | −215 dB |

Sidebands are given against 3 nA · 3 nA / (2 I_B1) with the corner's I_B1. The model holds no distortion term, so the other lines are rounding, and the spectrum shows only gain and the pole. Five real poles in cascade lag more at 1 kHz than the single pole with the same −3 dB point, so the model's lag is smaller than the 10 degrees of the transistors in the modulator phase note.

## Run time

In two runs of `signoff run signoff/muldiv.toml -j 2` the model bench took 25 to 34 s a corner on one core (26 and 32 s at typical, 33 and 34 s at slow_cold, 29 and 25 s at fast_hot). The records outside CI take 10 s (linearity) and 3.7 min (spectrum, Tcl phasors) for the three corners.
