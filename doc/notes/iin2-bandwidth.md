# iin2 bandwidth with short-unit chains

bandwidth_in2 asks for 40 kHz at every corner in the high range. With the short-unit, regulated chains (sink and copy 150 um² each, long units before) and the OTA, bias and outsum of the second landing, the bandwidth bench gives on the schematic (`signoff sim signoff/muldiv.toml bandwidth --corner CORNER --schematic`):

| Corner | in1 (kHz) | in2 (kHz) |
|---|---|---|
| fast_hot | 47.1 | 34.3 |
| typical | 54.5 | 39.6 |
| slow_cold | 58.4 | 44.3 |

The second landing gave 20 to 26 kHz for in2. The row is still missed at fast_hot and typical.

Chain 2 alone, at 70 nA into its input with the 100 fF sensor and its tail held at 0.45 V, has its −3 dB point at 119 kHz at fast_hot and 145 kHz at slow_cold (standalone ngspice AC runs of the tails and bias schematics). Three attempts on the chains, all at fast_hot:

| Attempt | in2 (kHz) |
|---|---|
| As committed | 34.3 |
| Sink-gate damping capacitors (10/10 PMOS) taken out of all chains | 36.6 |
| PMOS diode and tail halved to 6/10 in two fingers | 34.8 |

Neither change moves the path by more than 7%, so the chains are not what holds it under 40 kHz. The OTA2 load pole and outsum's node set the rest. Both changes would also cost the chains elsewhere (the damping capacitor keeps ripple_10k at slow_cold, the PMOS area sets the tail ratio), and neither was kept.
