# High-range operating points of the headroom bench

With the regulated chains, the headroom bench's operating points in the high range no longer converge by gmin or source stepping at every grid corner, and ngspice falls back to its transient operating point, which the bench's post refuses. On the schematic top (`signoff sim signoff/muldiv.toml headroom --corner CORNER --schematic`):

| Corner | Low range | High range |
|---|---|---|
| fast_hot | 4 of 4 converge | 4 of 4 converge |
| typical | 4 of 4 converge | 1 of 4 converge, (+40, −40) and (−40, +40) among the failures |
| slow_cold | 4 of 4 converge | 0 of 4 converge |

The same bench on the second landing's sources converges at all eight points at typical and slow_cold, so the chains' three added comparator loops are the cause. The loop, feedthrough, bandwidth, quiescent and tails_chains benches converge at the corners that were run (loop at fast_hot, feedthrough and quiescent at typical, bandwidth at all three, tails_chains at all three, schematic and extracted).

Starting values tried in the shared nodeset include, at typical:

| Attempt | High-range points that fell back |
|---|---|
| Chain comparator nodes at the input block's values, sink gates at 0.2 + 0.07·range V | 3 |
| Sink gates at 0.25 + 0.1·range V, copy cascode gates at 0.22 + 0.15·range V | 2 |
| The same without the chains' comparator source and copy drain values | 2 |
| The same without their comparator source and cascode gate values | 3 |

The second row is what is committed. The corner table above comes from the first row's values. The fix is still open: either a starting point that the high range reaches from the low range's solution, or a comparator that converges more easily. Until then headroom_saturation and the other headroom rows at typical and slow_cold have no value from the committed sources.

## Zero inputs at slow_cold

The quiescent bench (zero inputs, low range) at slow_cold also loses its operating point: ngspice takes the transient fallback, which leaves the bias off (iref at 0.71 V, ib1 at 0.65 V), and the transient then stops at about 0.33 ms with 'timestep too small' at iin1. The second landing's sources run the same bench through at slow_cold (57.4 nW). Moving the vbl and sink-gate starting values to their slow_cold levels (0.34 V and 0.29 V in the low range) did not change it. quiescent_power is a typical-only row and is met there (63.6 nW). The ripple bench at slow_cold, with both inputs at 3 nA, converges (ripple_10k 27.4 pA, ripple_100k 80.8 pA, schematic). grid_low at slow_cold, whose zero row has the same inputs, was not run.

## Guesses from the solved operating point

With bias, ota and tails extracted, the modulator bench at typical took the transient fallback too: the fallback's 10 us left iref at 0.77 V (its 24 pF charges at 5 nA, about 0.2 V per ms), vbl and vcm near 20 mV and iin1 at the rail, and the transient stopped at 0.60 ms with 'timestep too small' at iin1. With bias drawn from its schematic the same bench ran through (7.27%), and stripping the extracted bias of its coupling capacitors or its junction areas did not help, so the extracted cell was only the last straw on a guess that no longer fitted.

- Every guess in benches/nodeset.sp is now the schematic's own operating point at typical with zero input: the low range from a plain `op` (source stepping), the high range from a DC sweep of the range pin up from that solution, since a plain `op` in the high range fell back. The old guesses were up to 0.1 V off (vcm 0.2 V against 0.296 V, the vcm feeds 0.16 V off).
- With them the extracted modulator bench at typical converges by true gmin stepping and gives 6.23%, and the quiescent bench at typical gives 64.35 nW (`signoff sim signoff/muldiv.toml BENCH --corner typical`, extracted).
- At slow_cold the thd bench still falls back and stops at 0.82 ms at iin1, and the bandwidth bench at slow_cold runs its AC analyses from the fallback (3.3 and 2.2 kHz). The guesses are typical levels, and no slow_cold solution of the whole top has been found to take them from.
- The headroom bench now takes each grid corner at the end of a DC sweep from zero input, as the grid benches do, so it depends on the zero-input point alone.
