# Loop sign at I_in1 = 0

**Seen.** In seeded runs of the loop bench (bias, ota and tails extracted, input and outsum from their schematics), the return ratio broken at OTA1's inverting input is negative at 1 Hz at I_in1 = 0 in both ranges at typical (-1250 low, -1820 high) and at fast_hot (-139 low, -104 high), and positive at I_in1 = +-4 nA (+-40 nA in the high range). At slow_cold all six points are positive. The post reports a sign of -1 and stops, so loop_stability, loop_sign and loop_settling have no value at typical and fast_hot.

The closed loop is stable in the same runs: the undisturbed settling run holds x within 0.1 mV, and x pulled to the rail comes back to within 0.05 mV. Pulled to ground it had come back to within 2.9 mV (typical) and 4.8 mV (fast_hot) at 2 ms, still moving.

**Cause, as far as it was taken.** A 1e18 H break in place of 1e12 H gave the same return ratios at typical, so the break closes nothing at 1 Hz. With the loop broken, node x sees only OTA1's output, the input copy's cascode, the source of I_S' and the DTMOS gates and wells of OTA2 and OTA3. A negative return ratio of -1250 then means that these leave x a conductance of about -1/1250 of OTA1's g_m at balance: the broken loop is unstable on its own, and the closed loop, with one open-loop pole in the right half plane, is stable. The regulated copy is the likely source, because its comparator holds the copy drain at the pin and so can hand x a slightly negative output conductance. Which device sets it was not found.

**Per block.** A scratch run at typical, low range, I_in1 = 0 (bias, ota and tails extracted, input and outsum from their schematics) split node x into a 0 V source per block, held OTA1's inverting input and drove x with an AC current at 0.01 Hz. The conductance that each block hands x was +35 pS from bias (the source of I_S'), +4 pS from the input copy, +20 pS from each of OTA2 and OTA3, and -151 pS from OTA1's own output, -70 pS in all. So it is OTA1's output, not the regulated copy, that makes the broken loop unstable, by about 1/500 of its g_m.

**Margins at crossover.** The loop bench at typical (same cells, seeded, both ranges) gave these return ratios. Read at the unity crossing, the phase margin is 68 degrees or more at every point, and the two points with a negative DC value cross the negative real axis outside -1 from above, which is the one counter-clockwise encirclement that a single open-loop pole in the right half plane needs for a stable closed loop.

| Range | I_in1 | DC value | Crossing | Margin at crossing |
|---|---|---|---|---|
| low | 0 | -1250 | 50 kHz | 78.5 deg |
| low | +4 nA | 1768 | 22 kHz | 96.6 deg |
| low | -4 nA | 250 | 25 kHz | 67.6 deg |
| high | 0 | -1820 | 501 kHz | 88.5 deg |
| high | +40 nA | 420 | 224 kHz | 104.6 deg |
| high | -40 nA | 214 | 200 kHz | 69.4 deg |

The post still reports the sign and refuses a margin wherever the DC value is negative, because a sign test on a loop whose open loop is unstable needs the count of its right-half-plane poles, which the bench does not take. Either OTA1's output conductance is made positive, or the bench counts those poles.

**Settling.** The settling transients now run in a bench of each range (settle_low, settle_high), and the residual is taken against x at the start of the transient, which is the operating point. settle_low gave 0.033 mV at typical, 0.0037 mV at slow_cold and 0.042 mV at fast_hot (`signoff sim` of that bench, same cells).
