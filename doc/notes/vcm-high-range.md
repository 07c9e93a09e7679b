# vcm in the high range

**Seen.** With 0.15/10 units at 1 nA, vcm rose from 0.23 V in the low range to 0.43 V in the high range at typical, and the tail sources were left with 78 mV at 0.8 V.

**Cause.** The generator current scales with the range like every other bias, and at 10 nA the ten-unit bottom stack left weak inversion, so the self-cascode voltage was no longer U_T*ln(1 + r).

**Fix.** 0.3/10 units at 0.5 nA per stage. vcm is now 0.197 V (low) and 0.284 V (high) at typical, and the tails keep 0.21 V. The high-range vcm is still 3 UT above its weak-inversion value.
