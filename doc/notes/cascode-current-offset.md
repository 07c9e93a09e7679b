# Input offset from the regulation current

**Seen.** In the first typical grid, iout was -0.9 nA at I_in1 = 0 and I_in2 = -4 nA, and x sat 11 mV below vcm. The tail currents were 6.5 nA instead of 5 nA.

**Cause.** In each low-voltage input the cascode's regulation current flows into the pin and through the sink. The copy then carries I_in + I_r, so x received an extra 1 nA and every tail 1 nA more than its bias.

**Fix.** An equal PMOS source returns I_r at the copy's output: into x in the input block and into the PMOS diode of each chain. With the same fix the sink-to-copy ratio was retuned (next note).
