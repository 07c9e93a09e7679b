# Short-unit stacks of the input and the chains

Every sink and copy of the input block and of the three chains is 100 units of 3/0.5 in series (W/L 1/17, 150 um² of gate), and one geometry serves both ranges. The input cascodes are 8 units of 0.5/0.5 (1/8) and the vbl diode in the bias cell is 128 of the same units (1/128) at a quarter of the cascode current, so each input sits about U_T·ln 8 under vbl. The comparator mirrors keep their 1/320 in 10 um units (comparator mirror note).

## Copy-ratio spread

tails_match prints each chain's copy over its sink and the chain-3 over the chain-2 tail, with 5 nA into every input, low range. Run: `signoff sim signoff/muldiv.toml tails_match --corner typical --schematic --samples 30`.

| Figure | Mean | σ |
|---|---|---|
| Copy over sink, three chains pooled (87 values) | +0.61% | 1.65% |
| Tail 3 over tail 2 | −0.24% | 3.00% |

One of the 30 samples (sample 6) reached its operating point only through ngspice's transient fallback and printed copy ratios of +46 to +65%; it is left out of the table, which holds 29 samples. The bench has no post that refuses a fallback.

The copy-ratio σ holds the stack's own share, 3.9 mV·um over √150 um² and √2 for the pair, or about 1.35% at n·U_T = 33 mV, and the comparator's offset of about 1.3 mV (two 0.5/8 PMOS units a side and the 1/320 mirror), which moves the copy by about 0.5% per mV at a V_DS of 2 U_T. The kit's mismatch model adds a 2 nm σ to every unit's length, which is small beside the area term at 0.5 um.

The tail ratio's σ of 3.0% is above the 2.4% that the long-unit chains gave (their share of the feedthrough spread was 3.0% of full scale). At 3.0% the chains' share is 3.0% × 5 nA × 0.8 over 3.2 nA, or 3.75% of full scale in σ. Doubling the stacks to 300 um² would take about 0.4% off the copy ratio's σ, at twice the sink-gate capacitance that sets the iin2 pole.

## Chain operating points

`signoff sim signoff/tails.toml tails_chains --corner typical,slow_cold,fast_hot --schematic`, 5 nA into every input (low range) and 50 nA (high range), tails at 0.45 V. The least V_DS is taken over the input cascode, the copy cascode and the two PMOS sources of every chain.

| Corner, range | Highest input (mV) | Copy drain from input (mV) | Least V_DS (mV) | Chain-2 sink gate (mV) |
|---|---|---|---|---|
| typical, low | 59.7 | 0.69 | 190 | 249 |
| typical, high | 75.5 | 0.11 | 279 | 355 |
| slow_cold, low | 53.8 | 0.78 | 270 | 323 |
| slow_cold, high | 70.1 | 0.08 | 302 | 420 |
| fast_hot, low | 67.6 | 2.90 | 95 | 163 |
| fast_hot, high | 83.9 | 0.35 | 196 | 280 |

Tail 3 over tail 2 is within 2·10⁻⁴ % at every corner on the schematic, as identical chains should give.

## Feedthrough and supply current

The feedthrough row, with the OTA, bias and outsum of the second landing, reads −12.7% as mean − 3σ and +9.9% as mean + 3σ (σ 3.76% of full scale, 30 samples at typical, schematic, no transient fallback), against ±15%. Run: `signoff sim signoff/muldiv.toml feedthrough --corner typical --schematic --samples 30`. The second landing gave 10.7%.

The input block draws 2.51 nA from the rail in the low range and 24.8 nA in the high range at typical with no input (the cascode and copy-return sources and the comparator, I_S and I_S' aside), from a standalone operating point of the input and bias schematics. Each chain draws the same 2.5 nA of bias plus its diode current.

## Layout

The tails cell is drawn by its script with every stack as segments of one diffusion. Each chain's sink and copy share one row (the copy's upper half, then the sink, then the copy's lower half from vss), each comparator mirror takes two rows with the diode's and copy's halves crossed, the chain-2 and chain-3 PMOS diodes and tails alternate 2-3-3-2 as before, and every row ends in dummies. `signoff run signoff/tails.toml` passes DRC, LVS (763 devices on both sides), extraction and tails_chain_match, whose extracted worst is 5·10⁻⁴ % over the three corners. The cell is 33 900 um².

The extracted tails_chains operating points agree with the schematic table above within 0.2 mV.
