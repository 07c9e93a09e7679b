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
