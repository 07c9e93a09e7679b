# Operating points at slow_cold

**Seen.** At slow_cold several benches returned nonsense: grid_low at -100%, the iin2 pin at 0.4 V, vcm at 6 mV, and the loop bench found positive feedback. ngspice had failed gmin and source stepping and fallen back to a transient operating point, which leaves the bias unsettled (the 5 pF master capacitor charges at nanoamps). Transient benches then stopped with 'timestep too small' at iin1 while the circuit recovered.

**Cause.** Numerical, not a second state of the circuit: a plain `op` at the same point converged, and the recovering transients settled to the same solution within 0.5 ms.

**Fix.**
- `.options abstol=1e-15 rshunt=1e12` for every run. 1 TOhm on each node costs at most 0.8 pA, against 1 nA per volt in the sensors. The 1 fA current tolerance is what stopped the transient failures.
- Node guesses in benches/nodeset.sp for every bench on the top.
- The grid benches sweep each quadrant outward from zero input, where the operating point converges, and the headroom bench takes one `op` per grid corner.
- A DC post refuses a run whose log shows the transient fallback (measure::require_dc_operating_points), so such a figure can no longer pass.

# Operating points in the high range, extracted

**Seen.** With bias, ota and tails extracted in the top, grid_high at fast_hot fell back to a transient operating point in two of its four sweeps, so its post refused the run, and the second case of the bandwidth bench (I_in1 = 20 nA, I_in2 = 0) did the same. A plain `op` at the first case converged.

**Cause.** The node guesses were the low-range levels. In the high range at fast_hot vcm sits near 0.30 V, iref near 0.65 V and the PMOS diode gates near 0.62 V, and the drain of the nine switched-off master units (nsw) is held only by leakage and sits at the rail. With every main node guessed at its converged value but nsw left free, Newton still failed; with nsw guessed at the rail it converged.

**Fix.**
- benches/nodeset.sp moves each guess with the range parameter (the low-range values are unchanged) and guesses nsw at the rail in the high range. The bandwidth bench then converged at every corner.
- grid_high takes no guesses: its sweeps converged at all three corners without them, and fell back at fast_hot with them.
- A global `gminsteps=100` cured grid_high at fast_hot but sent it to the fallback at typical and slow_cold and moved the bandwidth operating point (4.8 kHz at typical), so it was not kept.

# Operating points on the short-unit core

**Seen.** With every NMOS mirror a stack of 100 or more short units, gmin and source stepping failed on the whole top at slow_cold in both ranges and at typical in the high range. ngspice's transient fallback runs only 10 us, so it left iref near the rail (the 24 pF master node charges at 5 nA) and vcm at 20 mV, and the transients that followed stopped with 'timestep too small' at iin1 near 0.8 ms, while the pins came up out of that state. Most rows of the clean-clone run had no value at slow_cold for this reason.

**Cause.** Newton needs good starting values for the internal nodes of the bias cell's long stacks (the 128-unit vbl diode and the three vcm self-cascodes). We ran the quiescent deck of slow_cold on its own with other control sections:
- With the 52 guesses of benches/nodeset.sp set to their exact slow_cold values, stepping still failed. With those and the 330 internal nodes of bias, plain Newton converged in 12 s. With the typical values of every node, stepping failed.
- A transient from the fallback point with a 1 us maximum step ran through the start-up and settled by about 1.6 ms (vcm 267 mV, x 269 mV, iref 462 mV). With every node of its last point as a guess, plain Newton converged in 6 s (vcm 269 mV, x 271 mV), and from the same guesses at I_in1 = +4 nA and at (-4, +4) nA as well.
- In the high range, a transient started there stopped at 0.54 ms even at a 1 us step, a transient op with the supply ramped failed, and a DC sweep of the range source from the low-range solution failed near 0.36 V. A transient from the low-range solution with the range pin ramped up over 100 us settled, and its last point let Newton converge in 6 s (vcm 315 mV, iref 396 mV).

**Fix.** Every bench on the top runs through benches/seeded.tcl, a command bench. At the run's own corner and sample it solves the top at zero input in each range that the deck uses: a plain operating point where it converges, otherwise the settling transient (low range) or the range ramp from the low-range seed (high range). It writes every node voltage as a .nodeset line in place of benches/nodeset.sp and runs the deck, whose operating point must then be a DC one. A seed is only a starting value, so a bench's figures still come from a converged DC solution, and a deck whose operating point falls back fails as before. The high-range seed is first tried as a plain operating point from the low-range seed, with the range inverter's output at ground and the off master units' drain at the rail. That converged at fast_hot, and in a standalone run at slow_cold, but not in the seeded runs at typical and slow_cold, where the ramp then ran 6 to 9 minutes. The seeds took about 11 minutes of the typical bandwidth run and 13 minutes of the slow_cold one.
- The seeds are solved in benches/seeds.tcl, which the model bench uses as well. Its block runs take the seeds of the instance that each block stands for in the top (model note).
- The loop bench breaks OTA1's input out on its own net (xb), which the top does not have. Without a guess there, the high-range operating point failed at typical in a standalone run of the bench's deck, and the fast_hot and slow_cold runs each had one fallback operating point. With the seed of x it converged at typical in 8 s, so the runner lets a deck's net take another's seed (-alias xb=x).
