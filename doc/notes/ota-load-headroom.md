# OTA load diode headroom at fast_hot

headroom_nmos_diode asks for 4 U_T (118 mV at 70 C) on every NMOS diode at the grid corners. The OTA load diodes miss it at fast_hot in the low range.

**Cause.** The low-current edge is not 0.5 nA but 0.1 nA: at (-4, -4) nA OTA2 has a 1 nA tail, and its x device carries a tenth of it. At fast_hot a short-unit stack sized for 90 nA at slow_cold sits far below 4 U_T there. Raising the diode level at fast_hot means a lower zero-bias current, which lifts the same diode by almost as much at 90 nA and slow_cold, and every millivolt of that comes off the high range's vcm window. The window's width is vdd less 8 U_T, the switch drops and the load diode level at 81 nA, whatever the pair's size.

**Attempts.** Diode levels from `../shared/tools/mirror-map --corner ff --corner ss`, copy drain at 0.2 V. The window is that of the (+40, +40) and (-40, +40) cases in the vcm window note, high range.

| Stack | ff, 0.1 nA | ff, 0.5 nA | ff copy error at 0.5 nA | ss, 0 C, 90 nA | High-range window, 0 C |
|---|---|---|---|---|---|
| 102 × (2.93/0.5), committed | 26 mV (0.9 U_T) | 68 mV (2.3 U_T) | +12.4 % | 436 mV | 0.30 to 0.36 V |
| 102 × (1.5/0.25) | 67 mV (2.3 U_T) | 125 mV (4.2 U_T) | +1.0 % | 521 mV | closed |
| 102 × (2.93/0.18) | 65 mV (2.2 U_T) | 124 mV (4.2 U_T) | +0.7 % | 509 mV | closed |
| 150 × (1/0.5) | 66 mV (2.2 U_T) | 124 mV (4.2 U_T) | -0.1 % | 568 mV | closed |

The last three meet 4 U_T at 0.5 nA but not at 0.1 nA, and lift the diode at 90 nA and slow_cold by 73 to 132 mV, more than the 60 mV that the committed window has. "Closed" is worked from the committed window and the diode rise, not simulated with each stack.

In the whole macro the headroom testbench gives 3.85 U_T at typical, 1.23 U_T at fast_hot and 3.33 U_T at slow transistors, 0.75 V and 70 C (`signoff sim signoff/muldiv.toml headroom --corner CORNER --schematic`, the last with `--at temp=70`), against 1.3 and 0.35 U_T with the first cut's loads. That figure is the least of the three load diodes and sum.

We kept the committed stack, which the architecture also chose, and the row stays pending for the OTA loads at fast_hot. A load held in saturation at any threshold (a diode whose drain sits above its gate) would be the next thing to try.
