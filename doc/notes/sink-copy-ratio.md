# Sink and copy ratio of the low-voltage inputs

**Seen.** The sink of each low-voltage input works at V_DS = U_T·ln 10 and the copy is saturated, so the copy must be the smaller device. The first cut set the ratio by length (sinks at 9 um, then 8.5 and 8.3 um, copies at 10 um). At zero input x then sat -1.8 mV from vcm at typical, -3.4 mV at slow_cold and +0.5 mV at fast_hot, and error_low reached 13.8% at slow_cold.

**Cause.** The pin level tracks U_T (2.53 U_T at all three corners), so the triode factor is constant. The drift came from the threshold's dependence on length: the current per square of a long NMOS still changes by 1.3 to 1.8 times between 5 and 10 um, and by a different amount at each corner.

**Fix.** Identical 2/10 units, seven in series for the sink and eight for the copy. With equal stacks the copy ran 1.1426 times the sink at typical, 1.1421 at slow_cold and 1.1197 at fast_hot, so 8/7 = 1.1429 matches typical and slow_cold within 0.03%. The zero-input offset at x is now +0.64 mV at typical and +0.88 mV at slow_cold (operating bench); most of it is the sensor shunt.
