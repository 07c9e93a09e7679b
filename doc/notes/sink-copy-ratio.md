# Sink and copy ratio of the low-voltage inputs

**Seen.** With the sink at V_DS = UT*ln 10 and the copy 10/9 longer, the copy ran 6% high at typical and the input block showed a 1 nA offset.

**Cause.** The triode factor 1 - exp(-V_DS/UT) alone gives 0.9, but DIBL between the sink at 60 mV and the saturated copy at 0.2 to 0.4 V adds about 6%.

**Fix.** Sink stacks at L = 8.5 um and copies at 10 um, a ratio of 0.85. The residual input offset at typical is about 1.5 mV at x (x - vcm at zero input). The ratio depends on the pin voltage, which is set by the vbl generator, so it drifts with the corner; that drift is part of the open error_low misses.
