# Range change

The range_change bench holds both inputs at 3 nA, starts in the low range, steps the range pin high at 2 ms and low again at 4 ms with the fixture's 1 us edges through 1 kOhm, and ends at 6 ms. Its post compares the output over the last 0.2 ms before each edge and before the end with the operating point of each range, in percent of that range's full scale. The rows range_change_low and range_change_high hold each at 1%.

## What stopped the transient

Three causes turned up, one after another, all schematic runs of the whole top.

- **The chains behind a rising bias.** Before the regulated chains were merged, slow_cold stopped 73 us after the low-to-high edge ('timestep too small', node iin1). The chain-1 input (ib1) rose to 0.52 V while the bias outputs ramped up ten times faster than the chain's sink gate could follow, then collapsed within one step. With the regulated chains this case no longer appeared, but it was not run again on its own.
- **The master switch and its hold overlapping.** The hold device on the nine master units' drain (nsw) was a 0.3/2 PMOS from vdd, gated by lo. For part of every range edge it conducts together with the range switch, and a DC sweep of range on bias alone at typical shows the master gate pulled to 0.79 V (range at 0.44 to 0.48 V), which switches every output off. The transient stopped at the high-to-low edge at typical (4.00043 ms) and fast_hot (4.0003 ms). A 0.3/10 hold passed typical and still stopped fast_hot. The hold now draws from vdd through a 0.3/8 copy of the master (XHS), so it passes at most about a nanoamp while both conduct, and the same sweep moves iref monotonically from 0.589 to 0.515 V.
- **A fallback operating point at slow_cold.** The vcm generator's low-range switch (XLV) at the foot of its stack lost the high-range operating point at typical, and every operating point at slow_cold fell back to ngspice's transient, which leaves vcm near 0.19 V or at 2 mV. That state stopped the transient at 0.84 ms, before any edge. The switch now sits at the top of the stack, and the node guesses of the top benches carry the generator's inner nodes and the hold node (hs).

## Results

| Corner | Low (nA) | High (nA) | Back (nA) | range_change_low | range_change_high | Run |
|---|---|---|---|---|---|---|
| typical | 1.759 | 0.867 | 1.759 | 0.77% | 0.18% | 0.3/10 hold, schematic |
| fast_hot | 2.339 | 1.116 | 2.339 | 0.55% | 0.13% | current hold, schematic |

The low-range level sits 18 to 25 pA from the operating point in both visits, so the difference is between the operating point and the settled transient rather than a memory of the high range.
