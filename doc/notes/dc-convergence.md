# Operating points at slow_cold

**Seen.** At slow_cold several benches returned nonsense: grid_low at -100%, the iin2 pin at 0.4 V, vcm at 6 mV, and the loop bench found positive feedback. ngspice had failed gmin and source stepping and fallen back to a transient operating point, which leaves the bias unsettled (the 5 pF master capacitor charges at nanoamps). Transient benches then stopped with 'timestep too small' at iin1 while the circuit recovered.

**Cause.** Numerical, not a second state of the circuit: a plain `op` at the same point converged, and the recovering transients settled to the same solution within 0.5 ms.

**Fix.**
- `.options abstol=1e-15 rshunt=1e12` for every run. 1 TOhm on each node costs at most 0.8 pA, against 1 nA per volt in the sensors. The 1 fA current tolerance is what stopped the transient failures.
- Node guesses in benches/nodeset.sp for every bench on the top.
- The grid benches sweep each quadrant outward from zero input, where the operating point converges, and the headroom bench takes one `op` per grid corner.
- A DC post refuses a run whose log shows the transient fallback (measure::require_dc_operating_points), so such a figure can no longer pass.
