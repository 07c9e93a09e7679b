# Range change

The range_change bench holds both inputs at 3 nA, starts in the low range, steps the range pin high at 2 ms and low again at 4 ms with the fixture's 1 us edges through 1 kOhm, and ends at 6 ms. Its post compares the output over the last 0.2 ms before each edge and before the end with the operating point of each range, in percent of that range's full scale. The rows range_change_low and range_change_high hold each at 1%.

## What stopped the transient

Three causes turned up, one after another, all schematic runs of the whole top.

- **The chains behind a rising bias.** Before the regulated chains were merged, slow_cold stopped 73 us after the low-to-high edge ('timestep too small', node iin1). The chain-1 input (ib1) rose to 0.52 V while the bias outputs ramped up ten times faster than the chain's sink gate could follow, then collapsed within one step. With the regulated chains this case no longer appeared, but it was not run again on its own.
- **The master switch and its hold overlapping.** The hold device on the nine master units' drain (nsw) was a 0.3/2 PMOS from vdd, gated by lo. For part of every range edge it conducts together with the range switch, and a DC sweep of range on bias alone at typical shows the master gate pulled to 0.79 V (range at 0.44 to 0.48 V), which switches every output off. The transient stopped at the high-to-low edge at typical (4.00043 ms) and fast_hot (4.0003 ms). A 0.3/10 hold passed typical and still stopped fast_hot. The hold now draws from vdd through a 0.3/8 copy of the master (XHS), so it passes at most about a nanoamp while both conduct, and the same sweep moves iref monotonically from 0.589 to 0.515 V.
- **A fallback operating point at slow_cold.** The vcm generator's low-range switch (XLV) at the foot of its stack lost the high-range operating point at typical, and every operating point at slow_cold fell back to ngspice's transient, which leaves vcm near 0.19 V or at 2 mV. That state stopped the transient at 0.84 ms, before any edge. The switch now sits at the top of the stack, and the node guesses of the top benches carry the generator's inner nodes and the hold node (hs).

## Results

Schematic runs of the whole top after the input's regulated chains and its 0.5/0.5 cascode gate stack were merged:

| Corner | Low (nA) | High (nA) | Back (nA) | range_change_low | range_change_high |
|---|---|---|---|---|---|
| typical | 1.786 | 0.873 | 1.786 | 0.95% | 0.19% |
| fast_hot | 2.393 | 1.120 | 2.393 | 0.19% | 0.14% |
| slow_cold | stopped at 0.84 ms | | | not measured | not measured |

Both low-range visits agree within 0.1 pA, so what the low row measures is the distance between the operating point and the settled transient (31 pA at typical), not a memory of the high range. At typical that leaves little margin under 1%.

At slow_cold the transient still stops at about 0.84 ms, before the first edge, from an operating point that fell back to a transient. The separate operating points of both ranges converge there; the transient's own does not. Attempts:

1. Guesses at the vcm generator's inner nodes and at the switch node: every slow_cold operating point converged with the 0.3/2 hold, and none with the 0.3/10 hold.
2. The hold node (hs) guessed at vdd in place of the switch node: the low-range operating point converged at slow_cold, the high-range one and the transient's own fell back.
3. The low range solved again just before the transient: all three separate operating points converged at slow_cold, and the transient's own still fell back and stopped at 0.84 ms. The bench keeps its two operating points.

The next step is the transient's starting point itself, for example a converged operating point written out and loaded as its initial state, or a circuit change that makes the whole top converge without guesses. Neither was tried.

## Seeded runs

The next step above is what the seeded runs do (operating points on the short-unit core note). The bench now reaches its high-range static point through the range parameter, so that its starting values follow the range, and the transient runs at a 2 us step. With a 20 us step and a fallback starting point, the slow_cold transient had stopped at the falling edge (4.0003 ms, 'timestep too small', iin1).

| Corner | Low (nA) | High (nA) | Back (nA) | range_change_low | range_change_high |
|---|---|---|---|---|---|
| slow_cold | 1.5541 | 0.21096 | 1.5538 | 0.0135% | 0.0005% |

The slow_cold figures come from `signoff sim` of the seeded bench on bias, ota and tails extracted, input and outsum from their schematics.
