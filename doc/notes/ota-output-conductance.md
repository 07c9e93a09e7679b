# OTA1 output conductance and the vcm loop

**Seen.** With the loop broken at OTA1's inverting input (loop-sign note), the current that OTA1's output hands x at 10 mHz reads -151 pS at typical, low range, I_in1 = 0, and x as a whole reads -70 pS. This looked like a negative output conductance inside OTA1.

**Cause.** OTA1's own output conductance is positive at every corner in both ranges. The negative figure is OTA1's g_m acting on vcm, which follows x. OTA2 and OTA3 each have x on one DTMOS device and vcm on the other. Their common source follows x by about 0.5 V/V, and the deselected pair's floating source by up to 0.4 V/V. The vcm devices then pass more current out of their gates (tunnelling from source and channel) and wells (the source-to-well junction, forward by V_SG) into vcm. vcm is held only by the bias cell's self-cascode output, about 7.4 to 9.4 nS, so it moves by 0.07 to 2.4 % of x. OTA1's inp sits on vcm, and OTA1 turns this into a current into x of the same sign as the disturbance. Broken at inn, this second loop (x, OTA2 and OTA3, vcm, OTA1's inp) stays closed and has a gain above 1 at typical and fast_hot. The open loop therefore has a right-half-plane pole. Closed through inn, x is held by the whole g_m of OTA1, so the closed loop stays stable, as the loop bench's settling runs show.

## OTA1 on its own

The ota_conductance bench holds inn at the balance point (inn = out returns no current), drives out alone at 10 mHz, and uses an ideal 5 nA or 50 nA tail. Its OTA2 half drives x with vcm held and reads the current pushed into vcm. vcm is the bias cell's level at the corner (vcm_level bench): 296/349 mV typical, 270/316 mV slow_cold, 309/374 mV fast_hot, low/high range. Run with `signoff sim signoff/ota.toml ota_conductance --corner C --at vcm_low=... --at vcm_high=...` (extracted ota), and with `--schematic`.

| Corner | Range | OTA1 g_out, extracted | OTA1 g_out, schematic | Into vcm per OTA2, extracted | Into vcm per OTA2, schematic |
|---|---|---|---|---|---|
| typical | low | 81.8 pS | 83.1 pS | 9.4 pS | 11.1 pS |
| typical | high | 1209 pS | 1210 pS | 10.9 pS | 12.7 pS |
| slow_cold | low | 49.8 pS | 49.9 pS | 2.8 pS | 3.1 pS |
| slow_cold | high | 497 pS | 497 pS | 2.7 pS | 3.1 pS |
| fast_hot | low | 823 pS | 831 pS | 75.1 pS | 83.1 pS |
| fast_hot | high | 10.88 nS | 10.89 nS | 102 pS | 109 pS |

Within the top, with vcm held by 1 F at 10 mHz, OTA1's output reads +83.0 pS (typical low), +1208 pS (typical high), +50.7 and +491 pS (slow_cold) and +867 pS and +10.99 nS (fast_hot), within 6 % of the table. The tails block's PMOS tail therefore makes no difference.

## Devices that feed vcm

A copy of the ota schematic with the gate and well of each pair device on its own 0 V source, wired as the OTA2 half of the bench (standalone ngspice, 10 mHz), splits the current into vcm per volt on x as follows:

| Corner | Range | Selected vcm device, gate / well | Deselected vcm device, gate / well | Total |
|---|---|---|---|---|
| typical | low | 4.75 / 2.73 pS | 3.44 / 0.17 pS | 11.1 pS |
| typical | high | 5.36 / 6.58 pS | 0.69 / 0.04 pS | 12.7 pS |
| slow_cold | low | 2.34 / 0.48 pS | 0.23 / 0.00 pS | 3.1 pS |
| slow_cold | high | 1.88 / 1.17 pS | 0.02 / 0.00 pS | 3.1 pS |
| fast_hot | low | 10.9 / 34.5 pS | 18.1 / 19.6 pS | 83.1 pS |
| fast_hot | high | 14.9 / 83.3 pS | 6.2 / 4.5 pS | 109 pS |

The selected device is XPL2 in the low range and XPH2 in the high range. OTA1's own pins push under 3 pS into vcm, because its inn is held in this test.

## The second loop in the top

These are seeded AC runs of the loop deck's set-up (bias, ota and tails extracted, OTA1's inn broken from x by 1e12 H), with each block's x and vcm pins on 0 V sources and a test current into x at 10 mHz. The loop gain L of the vcm path is the difference between OTA1's figure with vcm held and free, over everything else at x with vcm held. A shunt of 8 nS or 16 nS was then placed from vcm to ground, in series with 1 F so that the operating point does not move.

| Corner | Range | vcm / x | vcm conductance | OTA1, vcm free / held | x, vcm free / held | L | x with 8 nS / 16 nS on vcm |
|---|---|---|---|---|---|---|---|
| typical | low | 0.249 % | 7.8 nS | -151 / +83.0 pS | -70.5 / +164 pS | 1.43 | +48.5 / +87.3 pS |
| typical | high | 0.270 % | 8.4 nS | -1313 / +1208 pS | -511 / +2011 pS | 1.25 | +670 / +1130 pS |
| slow_cold | low | 0.065 % | 8.4 nS | -16.1 / +50.7 pS | +43.9 / +111 pS | 0.60 | |
| slow_cold | high | 0.072 % | 7.4 nS | -253 / +491 pS | +654 / +1397 pS | 0.53 | |
| fast_hot | low | 2.14 % | 7.5 nS | -922 / +867 pS | -588 / +1204 pS | 1.49 | +346 / +640 pS |
| fast_hot | high | 2.42 % | 9.4 nS | -8.69 / +10.99 nS | -7.64 / +12.05 nS | 1.63 | +1.47 / +4.82 nS |

The sign at each corner matches the loop bench's (loop-sign note): negative at typical and fast_hot, positive at slow_cold. In the high range at typical, and in both ranges at fast_hot, the first analysis after the range change once came from ngspice's transient fallback and gave a different operating point. The figures above are from analyses that a second, identical analysis in the same run repeated exactly.

## What would fix it

Nothing inside OTA1 needs to change, and we left circuit/ota.spice as it is. The open loop at x turns positive when L falls under 1, that is, when the current into vcm per volt on x falls, or vcm's conductance rises, by a factor of 1.63 at fast_hot, high range (1.25 to 1.49 elsewhere).

- Holding the deselected pair's common source would remove its share of the current into vcm: 33 % at typical and 45 % at fast_hot in the low range, but 6 % and 10 % in the high range. That is not enough in the high range, so we did not draw it.
- The selected vcm device's share comes from its gate area and its source-to-well junction at V_SG, which set the pair's transfer, offset and V_SG.
- An extra 8 nS on vcm made x positive at typical and fast_hot in both ranges (ideal shunt, table above). With 17.4 nS in all, L is 0.88 at fast_hot, high range. This is a change to the bias cell's vcm output (for example a larger current in its last self-cascode), which was not tried.
- The loop rows can instead break the loop where both paths pass, at OTA1's output. There the return ratio is g_m (1 - a) over everything else at x, where a is vcm / x above, so its sign tells stability again. The loop bench now does this by double injection (loop sign note).
