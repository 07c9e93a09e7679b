# The input copy in the high range

**Failure.** error_high read 46, 49 and 35% (typical, slow_cold, fast_hot), the divide case gave about twice the quotient, and model_agreement missed by 20 to 30% in the high range. At I_in1 = 0 and I_in2 = ±40 nA the output already read +5.5 and −4.9 nA (typical, schematic).

**Cause.** The iin1 input copied its sink with a stack of eight units against the sink's seven. The sink sits at V_DS = U_T·ln 8 or so, and the eighth unit of the copy is a cascode that shares the gate, so the inner node of the copy lands on the pin only while both run in weak inversion. In the high range the sink carries 20 to 100 nA, an inversion coefficient of 1 to 4, and the copy ran 0.999 times the sink at 19.5 nA but 1.21 times at 89 nA (typical, a dc sweep of iin1 on the schematic top with probes in series with both stacks). That put up to 15 nA into x.

Replacing the copy by an ideal current-controlled copy of the sink, as a diagnosis only, brought grid_high to 6.9, 9.9 and 6.8% (`signoff sim signoff/muldiv.toml grid_high --schematic` on a patched copy), so the input copy held nearly all of the error.

**Fix.** The copy is now the same seven 2/10 units as the sink, and its drain c is held at the pin by a loop:
- a PMOS pair, each side two 0.5/8 units in series (1/32, bodies on the rail), compares c with the pin, on 0.5 nA from the master gate;
- its NMOS mirror is sixteen 0.5/10 units in series on each side (1/320);
- it drives the gate g2 of a 0.5/8 NMOS cascode that carries the copy from x into c.

Sink and copy then see the same gate and the same V_DS, so they carry the same current at any inversion level. The copy ratio now stays within 0.999 to 1.003 over ±FS in both ranges at typical and slow_cold, and within 0.98 to 1.01 at fast_hot, where the pair's mirror leaks most (same dc sweep).

**Sizes tried for the loop** (same dc sweep, both ranges, three corners):
- Cascode. A 4/1 cascode leaks more than the copy carries at fast_hot in the low range, which pinned g2 near 20 mV and left c 19 mV above the pin. 2/2, 1/4 and 1/2 still left 3 to 9 mV there. 0.5/16 ran out of g2 headroom at 100 nA and slow_cold.
- Mirror. Eight 0.5/20 units in series (the same 1/320) gave 0.98 of the sink at fast_hot in the low range, against 0.987 for sixteen 0.5/10 units.
- Halving the pair's source from 1 nA to 0.5 nA left typical and slow_cold within 0.1% and moved the fast_hot low range from 0.995 to 0.987 of the sink; it saves 0.4 nW.

**OTA pair, tried and not kept.** With the input copy exact, the high range showed a second error. At a fixed input, the DTMOS pair's share of its tail falls as the tail rises from 50 to 90 nA (moderate inversion): 7.4% at 2/10 and 5.3% at 1.5/5 (an OTA alone with ideal tails, typical). OTA2 then delivers less than OTA1 returns. The chain 2 copy, still the 7-against-8 stack, rises with its current and makes up part of that. On the schematic, with the regulated input copy:

| Pair (W/L in um) | grid_high: typical / slow_cold / fast_hot (%) |
|---|---|
| 2/10 (pair source at 1 nA) | 6.9 / 9.9 / 7.4 |
| 2/10 | 6.9 / 9.9 / 9.9 |
| 3/10 | 5.0 / 5.9 / 7.8 |
| 4/10 | 7.0 / 5.4 / 7.9 |
| 5/10 | 9.5 / 7.5 / 10.2 |
| 6/10 | 11.5 / 9.7 / 11.9 |
| 1.5/5 | 5.0 / 5.9 / 7.9 |

3/10 turned the sign of OTA1's return ratio at DC in the loop bench, in the high range at I_in1 = 0 and fast_hot: −1.1·10⁴ at 1 Hz. With vcm held by a source the same point read +180. The new input leaves x at 0.43 nS against 5 nS before, so the coupling from x through the tail nodes into vcm, and back through OTA1, is no longer swamped. 1.5/5 has a quarter of the gate area, and its return ratio read +253 there on the schematic.

Extracted, 1.5/5 lost the feedthrough row: +15.3% against 15% at typical. Operating points at fast_hot also fell back to the transient in the loop, headroom and grid_high benches. The pair therefore stays at 2/10, as drawn (`signoff run signoff/muldiv.toml` on both versions).

A 36 um² capacitor on g2 did not help the sign, cost 9 kHz of bandwidth_in1 and 12 pA of ripple_10k at typical, and was taken out.

**Chains.** The same loop on the three chains made every chain linear, and grid_high then rose to 21.6, 24.7 and 23.6%, with the output 21% short at (±40, +40) nA. The chain 2 copy's rise had been making up OTA2's fall. With wider pairs on the regulated chains (10/4, 20/4) grid_high stayed at 7 to 14%, so the chains keep their stacks until the pairs and OTA loads switch with the range.

**Result.** Figures from `signoff run signoff/muldiv.toml`, with bias, ota and tails extracted, before and after, typical / slow_cold / fast_hot. The "After" column was run with the pair as 0.5/16 devices. The netlist rules keep lengths within 10 um, so the committed pair is two 0.5/8 units in series a side, the same W/L. One bench at a time on the committed pair (grid_high, grid_low, headroom, loop, bandwidth, ripple, model, feedthrough) gave the same figures within 0.1% of full scale, except two. The feedthrough bounds read −6.3 / +6.1%, other mismatch draws. grid_high at fast_hot fell back to a transient operating point, so error_high at fast_hot has no measured figure on the committed circuit. Single 0.25/8 and 0.3/10 devices lost the loop bench's operating point at fast_hot as well.

| Row | Before | After |
|---|---|---|
| error_high | 46.6 / 50.0 / 34.6 | 7.36 / 10.5 / 11.3 |
| error_low | 5.50 / 4.11 / 42.8 | 5.61 / 4.60 / 40.3 |
| bandwidth_in1 (kHz) | 28.0 / 30.8 / 24.3 | 54.2 / 57.9 / 46.1 |
| bandwidth_in2 (kHz) | 16.9 / 18.5 / 15.1 | 23.1 / 25.5 / 20.3 |
| ripple_10k (pA) | 54.6 / 58.4 / 24.8 | 17.6 / 21.4 / 8.9 |
| divide_transistors | 113 / 114 / 109 | 9.65 / 10.3 / 15.5 |
| model_agreement | 29.4 / 34.4 / 22.8 | 3.23 / 3.70 / 18.0 |
| feedthrough, 30 samples at typical | −12.0 / +12.5 | −13.1 / +13.2 |
| quiescent_power at typical (nW) | 61.6 | 62.0 |

grid_high at slow_cold and fast_hot needs the shared node guesses now: without them the extracted sweep at fast_hot fell back to the transient.

**Open.** The copy-drain loop has no row of its own yet. The loop bench records its cascode gate beside the sink gates in the input step. At typical in the low range, a 0.4 nA step moves g2 to a peak 5.9 mV above its old level at 20 us, and g2 then decays without ringing to its final 1.7 mV by about 80 us. The overshoot measure of input_loop_damping would read that peak as 230%, so g2 is not in that row, and the item stands on the pending list.
