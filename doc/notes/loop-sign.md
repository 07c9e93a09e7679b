# Loop sign at I_in1 = 0

**Seen.** In seeded runs of the loop bench (bias, ota and tails extracted, input and outsum from their schematics), the return ratio broken at OTA1's inverting input is negative at 1 Hz at I_in1 = 0 in both ranges at typical (-1250 low, -1820 high) and at fast_hot (-139 low, -104 high), and positive at I_in1 = +-4 nA (+-40 nA in the high range). At slow_cold all six points are positive. The post reports a sign of -1 and stops, so loop_stability, loop_sign and loop_settling have no value at typical and fast_hot.

The closed loop is stable in the same runs: the undisturbed settling run holds x within 0.1 mV, and x pulled to the rail comes back to within 0.05 mV. Pulled to ground it had come back to within 2.9 mV (typical) and 4.8 mV (fast_hot) at 2 ms, still moving.

**Cause, as far as it was taken.** A 1e18 H break in place of 1e12 H gave the same return ratios at typical, so the break closes nothing at 1 Hz. With the loop broken, node x sees only OTA1's output, the input copy's cascode, the source of I_S' and the DTMOS gates and wells of OTA2 and OTA3. A negative return ratio of -1250 then means that these leave x a conductance of about -1/1250 of OTA1's g_m at balance: the broken loop is unstable on its own, and the closed loop, with one open-loop pole in the right half plane, is stable. The regulated copy is the likely source, because its comparator holds the copy drain at the pin and so can hand x a slightly negative output conductance. Which device sets it was not found.

**Open.** The next step is the conductance of x with OTA1 removed, per block, at typical, and then either the regulation's gain or a different break point for the loop rows (for example at OTA1's output), so that the sign test means what it says. Neither was done.
