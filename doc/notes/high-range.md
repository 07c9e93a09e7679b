# Open: the high range

error_high is 35 to 49% and the bandwidth rows 15 to 30 kHz against 40 kHz.

**Accuracy.** In the high range the input sink carries 20 to 100 nA. With W/L = 2/70 its specific current is about 22 nA, so it runs at an inversion coefficient of 1 to 4, and at V_DS = 2.5 U_T its current falls further below that of the saturated copy than in weak inversion. The copy then runs 1.12 times the sink at zero input and 1.155 times at (40, 40) nA, against 1.00 in the low range. The extra 15 nA into x drives OTA1 near its limit (x 145 mV under vcm at (40, 40) nA), and at that point the outsum diode carries 0.3 nA, so the output stops at the 40 nA class-A limit. The chains see the same effect, but it largely cancels between them.

The sink cannot simply be made wider. Its gate is the cascode drain, which must stay about 2.5 U_T above the pin, and at 1 nA in the low range a wider sink would sit lower than that.

**Bandwidth.** At 10 kHz, with 20 nA DC on I_in1 and a small sine on I_in2, the chain-2 sink gate lags 24 degrees, the OTA2 load node 14 degrees more and the sum node 17 degrees more. The poles sit at about 22, 40 and 33 kHz, against the 150 kHz each that the budget asks for. They are set by the compensation capacitor and gate areas chosen for the low range.

**Tried.**
1. vcm generator units widened from 0.15 to 0.3 um at half the current (vcm in the high range note). This keeps the tails in saturation, but it does not touch the sink ratio.
2. OTA load width (OTA load width note). Wider loads cut the low-range error but lowered the OTA load pole.

**Next.** Sink and copy banks that switch with the range would keep the inversion level of the low range. The gate-switched and source-switched forms leak at fast_hot (fast_hot note), so a bank needs a switch scheme that leaks under 1% there. The pole budget needs the compensation capacitor to scale with the range too.
