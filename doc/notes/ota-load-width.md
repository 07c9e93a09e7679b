# OTA load width

**Seen.** With the cascode-ratio fix, error_low at typical rose to 9.7%, worst at (4, 4) nA. At that point OTA2 carried 8.3 nA in one branch and its load copied 2.5% low, and its tanh came out 1.7% under OTA1's.

**Cause.** The 1/80 load stack reached moderate inversion at 8 nA (specific current about 10 nA), and its diode sat 90 mV above the sum node it is copied to.

**Fix.** The load stack width was swept with every other size fixed (error_low, modulator; typical / slow_cold / fast_hot):

| Unit W | error_low, % | modulator, % |
|---|---|---|
| 1 um | 9.7 / 5.9 / 53.4 | 5.74 / 5.27 / 9.10 |
| 2 um | 7.7 / 5.0 / 43.8 | 5.79 / 5.31 / 9.09 |
| 4 um | 5.2 / 3.9 / 43.0 | 5.88 / 5.50 / 9.73 |
| 8 um | 9.7 / 3.0 / 122 | 8.74 / 8.64 / 14.7 |

We took 4 um (W/L = 1/20). The wider loads also brought the feedthrough 3-sigma bounds from -16.1/+12.4% to -10.4/+12.5%. They cost low-current diode level (1.3 UT at typical at 0.1 nA) and high-range bandwidth (the OTA2 load pole is now about 40 kHz at 25 nA).
