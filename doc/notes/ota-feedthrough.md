# Feedthrough with the short-unit OTA loads

**Seen.** With the range-switched OTA and its 102 × (2.93/0.5) loads, feedthrough at typical over 30 samples reads a mean of -4.3 %, a sigma of 3.67 % and a lower bound of -15.29 % against the limit of ±15 % (`signoff sim signoff/muldiv.toml feedthrough --corner typical --schematic --samples 30 -j 2`). The sigma is lower than the first cut's (3.92 % schematic, 100 samples), so the miss comes from the mean.

**Cause.** Without mismatch the same deck gives -4.82 %, against +0.37 % with the first cut's OTA. At I_in1 = 4 nA and I_in2 = 0, OTA2's load copies 4.48 nA at sum (0.174 V) from a diode at 0.236 V and reads 1.6 % low, and OTA3's copies 0.61 nA 6.1 % low. About half of that is the simulator's 1 TOhm shunts on the stacks' inner nodes (OTA load stack note), and the rest is the short units' drain-induced barrier lowering, since sum sits 62 mV under OTA2's diode.

**Attempts.** Nominal runs of the first sample's deck at typical, each with one change:

| Change | ft_pct without mismatch |
|---|---|
| None (committed) | -4.82 % |
| rshunt=1e14 instead of 1e12 | -2.43 % |
| Loads of 75 × (2/1) | -4.19 % |
| Loads of 47 × (1.58/2) | -3.54 % |

The longer units help little, because their fewer inner nodes and lower DIBL are traded for a higher diode level at 90 nA and slow_cold (451 and 463 mV against 436 mV, architecture), which comes straight off the high range's vcm window of 30 mV at 70 C. We kept the 0.5 um units.

The shunts are a setting of every bench. With rshunt=1e14 the nominal deck still converges at typical, and the mean moves by +2.4 %, which would bring the 30-sample bounds to about -13 and +9 %. The shunts were put in for the operating points at slow_cold, so changing them needs a run of every bench and is left to the sign-off owner. Holding sum nearer the load diodes, which outsum sets, removes the rest.
