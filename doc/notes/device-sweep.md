# Device sweep and the sizes taken from it

`make sweep` runs sweep/devices.tcl, which writes one ngspice deck per device, length and corner and tabulates V_GS at 0.1, 1, 10 and 100 nA for W = 1 um, the slope factor from the 1 to 10 nA decade, and the current per square at V_GS = 0. Figures below are from that run on the kit's tt, ss and ff corners at 27, 0 and 70 C.

| Device, L | I at V_GS = 0, nA per square (typ / slow_cold / fast_hot) | V_GS at 1 nA, W = 1 um, mV (typ / slow_cold / fast_hot) |
|---|---|---|
| sg13_lv_nmos, 0.5 um | 0.054 / 0.0015 / 1.7 | 72 / 170 / -46 |
| sg13_lv_nmos, 10 um | 0.75 / 0.057 / 11.3 | 82 / 149 / -4 |
| sg13_lv_pmos, 10 um | 0.0033 / 0.00023 / 0.12 | 259 / 332 / 164 |
| DTMOS PMOS, 10 um | 0.0033 / 0.00023 / 0.12 | 215 / 277 / 135 |

What we took from it:

- A long NMOS passes about 11 nA per square at V_GS = 0 at fast_hot, so every nanoamp NMOS mirror is a series stack of long devices with W/L between 1/80 and 1/36. Short channels raise the threshold at fast_hot but widen the slow-to-fast spread (1000 to 1 at 0.5 um against 200 to 1 at 10 um), so we stayed at 8.5 to 10 um.
- The DTMOS PMOS has a slope factor of 1.04 to 1.15 against 1.25 to 1.37 with the well on the source, and its current per square is forty times lower than the NMOS at fast_hot. The pair is 2/10.
- PMOS mirrors (2/8 units) behave at every corner, so the bias and the chain mirrors are PMOS.
- The zero-bias figures show why a 1 nA NMOS at fast_hot cannot have V_GS above 4 UT unless W/L is near 1/500. We did not go that far, and the fast_hot corner carries the cost (see the open items).
