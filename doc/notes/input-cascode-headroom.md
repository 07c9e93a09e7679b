# Input cascode headroom at fast_hot

headroom_saturation asks for 4 U_T across every device that must stay saturated, at the grid corners of both ranges. At fast_hot in the low range the input cascodes are the least of them: where an input carries 1 nA, its sink carries 2 nA with the cascode current, the sink gate nd sits about 120 mV above ground and the pin about 60 mV, so the cascode between them has 61 mV (2.06 U_T). The headroom bench on the schematic top gives `sat_margin_ut = 2.06` at fast_hot, from the input cascode (gate0 − pin1) and the chain-2 cascode (gate2 − pin2) alike (`signoff sim signoff/muldiv.toml headroom --corner fast_hot --schematic`). The next device up is outsum's diode on sum, at 62.6 mV.

The cascode needs the sink's V_GS at 2 nA and fast_hot to stand 118 mV over the pin. Three attempts:

| Sink and copy | nd − pin at 1 nA input, fast_hot | Cost |
|---|---|---|
| 100 × (3/0.5), 1/17, kept | 61 mV (2.06 U_T), headroom bench | |
| 200 × (1.5/0.5), 1/67 | 107 mV (3.6 U_T) | the chain's slope falls from 0.99 to 0.95 between 50 and 90 nA at slow_cold, and nd reaches 0.64 V, 0.11 V under the rail |
| 200 × (3/0.25), 1/17 | 105 mV (3.6 U_T) | slope falls to 0.97 between 70 and 90 nA at slow_cold; every 0.25 um row of the layout script breaks M1.b (36 errors) at its first gate via |

The last two are standalone ngspice runs of the tails and bias schematics, a sweep of the chain-2 input with the 1 GΩ sensor. In both, the pin rose by 11 to 12 mV with nd, since the 0.5 um cascode units have DIBL, so only about two thirds of the sink's extra V_GS reached the cascode.

A lower pin (a narrower cascode) would add margin but raises the copy's sensitivity to the comparator offset (from about 0.5% to 1.1% per mV at U_T·ln 4), which the feedthrough row cannot carry. More cascode current raises the sink's floor by only n·U_T·ln 1.5 for each extra nanoamp, and the power budget has no room for it.

headroom_saturation therefore stays missed at fast_hot, at 2.06 U_T, on the schematic.
