# Loop sign at I_in1 = 0

**Seen.** In seeded runs of the loop bench (bias, ota and tails extracted, input and outsum from their schematics), the return ratio broken at OTA1's inverting input is negative at 1 Hz at I_in1 = 0 in both ranges at typical (-1250 low, -1820 high) and at fast_hot (-139 low, -104 high), and positive at I_in1 = +-4 nA (+-40 nA in the high range). At slow_cold all six points are positive. The post reports a sign of -1 and stops, so loop_stability, loop_sign and loop_settling have no value at typical and fast_hot.

The closed loop is stable in the same runs: the undisturbed settling run holds x within 0.1 mV, and x pulled to the rail comes back to within 0.05 mV. Pulled to ground it had come back to within 2.9 mV (typical) and 4.8 mV (fast_hot) at 2 ms, still moving.

**Cause.** A 1e18 H break in place of 1e12 H gave the same return ratios at typical, so the break closes nothing at 1 Hz. A scratch run at typical, low range, I_in1 = 0 (bias, ota and tails extracted, input and outsum from their schematics) split node x into a 0 V source per block, held OTA1's inverting input and drove x with an AC current at 0.01 Hz. The conductance that each block hands x was +35 pS from bias (the source of I_S'), +4 pS from the input copy, +20 pS from each of OTA2 and OTA3, and -151 pS at OTA1's output, -70 pS in all. The -151 pS is not OTA1's own output conductance, which is positive at every corner. It is OTA1's g_m acting on vcm, which x pulls through the gates and wells of OTA2 and OTA3 while OTA1's inverting input alone is broken (OTA output conductance note). That second loop has a gain of 1.25 to 1.63 at typical and fast_hot, so the broken loop is unstable on its own, while the closed loop, held by OTA1's whole g_m, is stable.

**Margins at crossover.** The loop bench at typical (same cells, seeded, both ranges) gave these return ratios. Read at the unity crossing, the phase margin is 68 degrees or more at every point, and the two points with a negative DC value cross the negative real axis outside -1 from above, which is the one counter-clockwise encirclement that a single open-loop pole in the right half plane needs for a stable closed loop.

| Range | I_in1 | DC value | Crossing | Margin at crossing |
|---|---|---|---|---|
| low | 0 | -1250 | 50 kHz | 78.5 deg |
| low | +4 nA | 1768 | 22 kHz | 96.6 deg |
| low | -4 nA | 250 | 25 kHz | 67.6 deg |
| high | 0 | -1820 | 501 kHz | 88.5 deg |
| high | +40 nA | 420 | 224 kHz | 104.6 deg |
| high | -40 nA | 214 | 200 kHz | 69.4 deg |

**Probe at OTA1's output.** The loop bench now takes the return ratio by double injection (a series voltage and a shunt current, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)) where OTA1's output joins x. Every loop through x passes there, the vcm loop included, and with OTA1's output cut nothing is left to close a loop, so the DC sign means what the row says. The margins of the table above, read from the inverting input, are not the loop rows' figures. In the sign-off run of .ci/run on a clean clone of ae59545 (all five cells extracted) the sign is +1 at every point of every corner, and the least margin is 72.4, 72.3 and 76.9 degrees at typical, slow_cold and fast_hot.

**Settling.** The settling transients now run in a bench of each range (settle_low, settle_high), and the residual is taken against x at the start of the transient, which is the operating point. settle_low gave 0.033 mV at typical, 0.0037 mV at slow_cold and 0.042 mV at fast_hot (`signoff sim` of that bench at 1 us steps, same cells). With steps up to 10 us and all five cells extracted, the same sign-off run gave 0.032, 0.0044 and 0.053 mV in the low range and 0.016, 0.0057 and 0.059 mV in the high range.
