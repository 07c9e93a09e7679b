# Comparator mirror of the regulated copies

The comparator that holds a copy's drain at its input has an NMOS mirror load at 0.25 nA a side in the low range (2.5 nA in the high range). Any error of that mirror becomes an offset between the copy's drain c and the input, and at a V_DS of about 2 U_T the copy moves by roughly 0.5% per millivolt. We tried three mirrors on the input block, with its sink and copy as 100 × (3/0.5):

| Mirror | Run | c − pin | Copy slope |
|---|---|---|---|
| 16 × (0.5/10), 1/320 | slow_cold, low range | +0.7 to +0.9 mV | 1.001 to 1.003 |
| | fast_hot, low range | −1.5 to −3.4 mV | 0.965 to 0.968 |
| 200 × (0.5/0.25), 1/100 | slow_cold, high range | +3.5 to +4.9 mV | |
| | fast_hot, low range | +9.1 to +10.4 mV | 1.025 to 1.031 |
| 160 × (0.5/0.5), 1/160 | slow_cold, high range | +0.9 to +2.1 mV | |
| | fast_hot, low range | +4.8 to +6.2 mV | 1.011 to 1.014 |
| | chain 2, slow_cold, low range | +11 mV | 1.07 to 1.09 |
| 80 × (0.5/2), 1/320 | typical, low range | +4.0 to +4.2 mV | 1.018 to 1.022 |
| | slow_cold, low range | +4.9 to +5.0 mV | 1.030 to 1.037 |
| | fast_hot, low range | +1.4 to +2.9 mV | 0.990 to 0.995 |

The long units leak at fast_hot, so the mirror copies high and c falls under the pin. The short units hold their threshold but their DIBL is large, and the copy side (at g2) and the diode side (at ca) sit at different drain voltages that change with corner and range. Every short or medium unit length put c several millivolts over the pin at slow_cold or typical.

The 10 um units stay, as before. Their 3.2% low copy at fast_hot is a gain error of the iin1 path in the low range, which error_low at fast_hot carries. The chains use the same mirror and share the error, so it cancels in (T2 − T3)/T1.

All figures are standalone ngspice runs of the input (or tails) and bias schematics, sweeping iin1 by ±4 nA about its 5 nA bias with x held at 0.25 V. They were not signoff benches.
