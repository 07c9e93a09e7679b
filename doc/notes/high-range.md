# Open: the high range

Before attempt 5, error_high was 35 to 49% and the bandwidth rows 15 to 30 kHz against 40 kHz; attempt 5 gives the present figures.

**Accuracy.** In the high range the input sink carries 20 to 100 nA. With W/L = 2/70 its specific current is about 22 nA, so it runs at an inversion coefficient of 1 to 4, and at V_DS = 2.5 U_T its current falls further below that of the saturated copy than in weak inversion. The copy then runs 1.12 times the sink at zero input and 1.155 times at (40, 40) nA, against 1.00 in the low range. The extra 15 nA into x drives OTA1 near its limit (x 145 mV under vcm at (40, 40) nA), and at that point the outsum diode carries 0.3 nA, so the output stops at the 40 nA class-A limit. The chains see the same effect, but it largely cancels between them.

The sink cannot simply be made wider. Its gate is the cascode drain, which must stay about 2.5 U_T above the pin, and at 1 nA in the low range a wider sink would sit lower than that.

**Bandwidth.** At 10 kHz, with 20 nA DC on I_in1 and a small sine on I_in2, the chain-2 sink gate lags 24 degrees, the OTA2 load node 14 degrees more and the sum node 17 degrees more. The poles sit at about 22, 40 and 33 kHz, against the 150 kHz each that the budget asks for. They are set by the compensation capacitor and gate areas chosen for the low range.

**Tried.**
1. vcm generator units widened from 0.15 to 0.3 um at half the current (vcm in the high range note). This keeps the tails in saturation, but it does not touch the sink ratio.
2. OTA load width (OTA load width note). Wider loads cut the low-range error but lowered the OTA load pole.
3. Sink and copy banks that switch with the range: nine more units in parallel with every unit of the four low-voltage inputs, their gate passed from the sink gate by a PMOS in its own well and grounded by an NMOS in the low range, driven by a range inverter in bias. A grounded bank leaks like the signal, 7 to 8, so the leak cancels between sink and copy. error_high fell from 46, 49 and 35% to 25, 27 and 29% (typical, slow_cold, fast_hot). The remaining error follows I_in2 (-18% at (20, 40) nA against -10% at (40, 20) nA), which points at OTA2 at 90 nA, where the DTMOS pair and its load run in moderate inversion. The banks also cost the bandwidth rows (14 to 16 kHz), pushed ripple_10k to 64.2 pA at slow_cold, over its limit, and left operating points at slow_cold and in two feedthrough samples on the transient fallback. Reverted.

4. For the bandwidth rows, the sink-gate capacitors of the four low-voltage inputs were halved and then removed. The step bench showed no overshoot either way (a first-order rise of about 15 us at (4, 4) nA with no capacitor), so the gate areas alone hold those loops. Without them bandwidth_in1 rose from 27.1 to 31.2 kHz and bandwidth_in2 from 17.3 to 18.9 kHz at typical, while ripple_10k went from 52.4 to 59.1 pA at slow_cold and the loop bench at slow_cold reached no operating point. Reverted: the OTA load and sum poles would still hold both rows under 40 kHz.
5. The input's copy as seven units like the sink, with its drain held at the pin by a PMOS pair and a cascode (copy-drain regulation note). Kept. error_high fell to 7.36, 10.5 and 11.3%, bandwidth_in1 rose to 54.2, 57.9 and 46.1 kHz (met), and divide_transistors fell from 113 to 9.65% at typical, extracted. The same loop on the chains made them linear but exposed the DTMOS pair's fall in share with the tail, and was not kept.

**Next.** The banks of attempt 3 fix about half of the error. The rest needs the DTMOS pair and the OTA loads to switch with the range as well, as the plan allows, with the pole budget and the ripple paths reworked around the larger gate areas.
