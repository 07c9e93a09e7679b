# Supply ripple at 10 kHz with the short-unit core

ripple_10k asks for at most 64 pA at the output for 10 mV peak at 10 kHz on the rail, both inputs at 3 nA, low range, extracted core. With all five cells extracted, the committed core before this note read as follows (`signoff sim signoff/muldiv.toml ripple --corner CORNER`, and `--schematic` for the last column):

| Corner | Extracted | Schematic |
|---|---|---|
| typical | 69.9 pA | 32.3 pA |
| slow_cold | 70.9 pA | |
| fast_hot | 59.5 pA | |

The pending list's 87.2, 91.3 and 70.8 pA come from a run with input and outsum on their schematics. Setting every wiring capacitor of the extracted input cell to zero raises the typical figure from 69.9 to 89.7 pA (diagnostic reruns below), so the two sets are consistent.

## Cause

The diagnostic figures are standalone ngspice reruns of the typical run folder's deck (all cells extracted, the bench's own seeded node guesses), with groups of wiring capacitors set to zero or with 0 V probes put into the chain branches of the extracted tails and input netlists.

The tails wiring holds most of the ripple, and inside it the capacitance from rail-following nets (vdd and the PMOS diode gates pd1 to pd3) to the chains' comparator nodes.

| Wiring capacitors set to zero | ripple_10k, typical |
|---|---|
| none | 69.9 pA |
| every capacitor of tails | 20.5 pA |
| every capacitor of bias | 61.8 pA |
| every capacitor of input | 89.7 pA |
| every capacitor of ota and outsum | 64.7 pA |
| tails, pd to nets other than vdd and pd | 38.6 pA |
| tails, the comparator nodes cs, g, ca, ma, mb and c | 37.0 pA |
| tails, vdd to nets other than pd and pb | 54.4 pA |
| tails, cs to pd only (31 fF over the three chains) | 50.1 pA |
| tails, cs to pd and vdd, c and in to pd and vdd, g to pd | 44.1 pA |
| tails, the sink gates nd | 65.8 pA |
| tails, the tail outputs | 64.1 pA |
| tails, the inner nodes of the stacks | 75.4 pA |

The largest single term is the comparator source cs of each chain, the node that the 0.5 nA source from pb feeds under the PMOS pair. In the row of 2/8 sources its track ran between or beside the pd tracks: cs3 had 9.8 fF to pd2 and 9.5 fF to pd3, cs2 6.7 fF to pd2 and cs1 5.2 fF to pd1.

The path from there to the output:
- Rail current into cs is a common-mode step for the comparator pair. Its NMOS mirror (1/320 in 0.5/10 units, 0.25 nA a side, about 160 um² of gate and 95 fF of wiring on ca) has its pole near 2 kHz by estimate, so at 10 kHz the diode side does not cancel its half of the step and the output g moves.
- The copy-drain loop has little gain left at 10 kHz, and c follows g through the cascode NX (0.73 of it in chain 2).
- The copy runs at a V_DS of about 2.3 U_T, so every mV of c against the input moves the copy by about 50 pA at 9 nA.

The chain 2 probes show it at typical: the sink ripples by 50.0 pA, the copy by 113.8 pA and the tail by 115.3 pA, while c2 ripples by 1.45 mV, g2 by 1.98 mV, cs2 by 2.18 mV and the input by 0.27 mV. The comparator's sensitivity to its own source current is high: 10 mV on the source and well of that 0.5 nA source alone, its gate held, gives 476, 332 and 258 pA at the output for chains 1 to 3 and 1246 pA for the input block.

The output is a balance of several paths, and they cancel in part. Taking each block's pin current as a source and its transfer to the output from a separate current-injection run, the contributions at typical are 70 pA from tail 1, 45 pA from tail 2, 62 pA from tail 3, 87 pA from the input's copy out of x, 52 pA from I_S', 24 pA from I_0 and 36 pA from I_0' (their phasor sum is 63 pA against 69.9 pA simulated). Cleaning the chains alone therefore does not settle the figure. With the comparator sources and pair wells of every chain and the input on a quiet rail, and the comparator wiring set to zero, the three tails and the input's copy ripple only by their inputs' 39 to 45 pA, yet the output still reads 69.5 pA. The bias outputs' own ripple (about 0.85% of each) then reaches the output through paths whose phases at 10 kHz no longer cancel, which were not traced further. The same balance probably explains why zeroing the input cell's wiring raises the figure.

Two circuit tests that did not help: the comparator pair wells on cs instead of vdd gave 73.3 pA, and the comparator on a quiet rail with its wiring kept gave 85.9 pA.

## Attempts

Every attempt redraws tails only. The figures are from `signoff sim signoff/muldiv.toml ripple --corner CORNER` (all cells extracted) and `signoff run signoff/tails.toml -j 1` or its `--only spec` part for the tails rows.

| Attempt | typical | slow_cold | fast_hot | tails configuration | Kept |
|---|---|---|---|---|---|
| 1. cs1 to cs3 apart | 50.7 pA | 51.4 pA | not run | DRC and LVS pass, tails_chain_match has no value at typical and slow_cold | no |
| 2a. as 1, cs segments at the end of the 2/8 source row | 52.3 pA | not run | not run | tails_chain_match has no value at slow_cold | no |
| 2b. as 1, cs segments at the start of that row | 50.5 pA | not run | not run | tails_chain_match has no value at slow_cold | no |
| 3. cs1 to cs3 and g1 to g3 apart | 51.1 pA | 49.6 pA | 42.9 pA | passes (DRC, LVS, extraction, tails_chain_match −3.1·10⁻⁴ %) | yes |

**1. Comparator sources apart.** The nets cs1 to cs3 join the apart nets of tails, so that in the 2/8 source row and in the pair row their tracks sit next to the devices, two empty pitches from the pd tracks. Extracted cs-to-pd capacitance falls from 31.5 to 1.8 fF, and cs to pd and vdd together from 41.4 to 11.5 fF. The ripple figure drops by 19 pA, close to the 20 pA that zeroing the cs-to-pd capacitors gave. The tails_chains bench, however, reached its operating points at typical and slow_cold only through the transient fallback, so tails_chain_match had no value there. The extracted device list is the same as before (only wiring and Magic's device order changed), and the committed layout reaches both corners by source stepping after dynamic and true gmin stepping fail (a standalone rerun of the same deck with the committed tails netlist), so the bench's starting point is marginal rather than wrong. Not kept, because it breaks that row.

**2. Source row reordered.** As attempt 1, with the cs segments of the 2/8 source row moved out from between the pd segments, first to the end of the row (2a) and then to its start (2b). The ripple figure does not improve on attempt 1, which had already taken cs to pd down to 1.8 fF, and tails_chains still fell back at slow_cold in both. Not kept.

**3. Comparator sources and outputs apart.** As attempt 1, with the comparator outputs g1 to g3 apart as well, and the source row as committed. g to pd and vdd stays at 8.3 fF, so the ripple figure matches attempt 1, and this layout reaches every tails_chains operating point by plain DC. The cell grows from 33 900 to 35 326 um² (1615 fF of wiring). Kept.

| Row at typical, attempt 3 | Figure | Before | Limit |
|---|---|---|---|
| bandwidth_in1 | 71.7 kHz | 71.8 kHz | ≥ 40 kHz |
| bandwidth_in2 | 61.3 kHz | 52.2 kHz | ≥ 40 kHz |
| product_typical | 6.20 % | 6.22 % | ≤ 8 % |

These are from `signoff sim signoff/muldiv.toml bandwidth --corner typical` and `signoff sim signoff/muldiv.toml modulator --corner typical`, extracted, on each layout. bandwidth_in2 gains 9 kHz, which was not traced.

## Open

- The fix takes about 19 pA at typical and leaves 13 pA of margin at typical and 14 pA at slow_cold. The rest of the tails wiring is worth about 30 pA more (20.5 pA with every tails wiring capacitor at zero). About 6 pA of that is vdd and pd to the chain inputs, copy drains and comparator outputs (44.1 pA with those at zero as well, c3 alone has 8 fF to vdd), and the rest is spread over the other wiring of the pd and comparator nodes (pd to vss 27 fF, pd to the tail outputs 13 fF, comparator nodes to vss 320 fF).
- The input block's comparator is about three times as sensitive to its source current as the chains' comparators, and the output depends on the input and the chains rippling alike. A faster comparator mirror would address both, but quiescent_power (64.3 nW against 65 nW) leaves no current for it.
- ripple_100k, a stretch row, reads 149 pA at typical, as before.
- tails_chains reaches its operating points only by source stepping, and a redraw that changes no device can push it to the transient fallback. Node guesses for the comparator sources would make it robust, but that is a change to the bench, made apart from this fix if at all.
