# outsum copy drain and DIBL

outsum is a diode stack and a copy stack of 102 units of 2.93/0.5 each, the same geometry as the OTA loads, in both ranges. The copy drain is the 0.3 V output and has no loop of its own, because an NMOS cascode cannot hold it at the level of sum, which sits above 0.3 V in the high range at slow_cold.

We ran the outsum_point bench (outsum alone, schematic, output held at 0.3 V) at the three corners. The DIBL error is the copy at 0.3 V against the copy with its drain at the level of sum, in percent of the diode current.

| Corner | sum at 8 / 40 / 72 nA (mV) | DIBL at 4.5 nA | DIBL at 45 nA | DIBL at 90 nA | Pole at 32 nA |
|---|---|---|---|---|---|
| slow_cold | 330 / 394 / 424 | -0.02% | -0.13% | -0.18% | 69 kHz |
| typical | 257 / 326 / 358 | +0.11% | -0.05% | -0.11% | 64 kHz |
| fast_hot | 172 / 249 / 285 | +1.21% | +0.10% | 0.00% | 57 kHz |

At slow_cold in the high range the copy drain sits 30 to 124 mV under sum, and the copy carries 0.13 to 0.18% less than the diode.

## In the error budget

- High range. The diode carries I_0 + I_sum, at most 72 nA at the grid corners. The worst DIBL error there is 0.18% of 72 nA, about 0.13 nA, or 0.41% of the 32 nA full scale (slow_cold). It is counted in the 0.6% that the budget gives to outsum's systematic gain.
- Low range. At fast_hot sum sits far under the output, and the copy carries 1.2% more than the diode at 4.5 nA, about 54 pA or 1.7% of the 3.2 nA full scale. This is over the 0.6% that the budget gives to outsum, and is carried as a known excess of about 1.1% of full scale in error_low at fast_hot.

The same runs show the copy low by 1.3 to 1.6% at 4.5 nA at typical and slow_cold even with equal drains, about 70 pA at each corner. We have not traced it yet. The grid benches on the top include it.
