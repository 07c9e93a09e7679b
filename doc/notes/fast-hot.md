# Open: the fast_hot corner

fast_hot misses product_corners (9.7%), error_low (43%) and thd (3.8%) while typical and slow_cold meet them.

**Cause.** At ff and 70 C a 10 um NMOS passes 11.3 nA per square at V_GS = 0 (device sweep). Every NMOS diode that carries under 1 nA then sits near 1 U_T. At (4, 4) nA in the low range the OTA1 load copies 1.67 times its diode current, the OTA3 load 1.54 times, the outsum output 1.12 times and the input copy 0.95 times. The input cascodes lose saturation for the same reason: their drain is the sink gate, which is only 70 mV above the pin.

For 4 UT at 0.5 nA at fast_hot the load diodes would need W/L near 1/500, while typical and slow_cold want about 1/20 to stay out of moderate inversion at 8 nA and the high range needs room for 81 nA at slow_cold. One fixed NMOS geometry cannot cover a 25-fold spread.

**Tried.**
1. outsum as sixteen 1/10 devices (W/L 1/160): fast_hot error_low 53 to 35%, but sum rose to 245 mV at typical, 50 mV above x, and typical error_low went from 6.8% to 8.9%. Reverted.
2. OTA load width 1, 2, 4 and 8 um (OTA load width note): fast_hot error_low 53, 44, 43 and 122%.
3. Range switching of NMOS banks, worked by hand: an off bank with its gate or source switched to ground still leaks 2 to 3 nA at fast_hot, as much as the signal.

**Next.** A level-shifted diode (the mirror gate taken from the drain through a follower, so the diode keeps its drain above its gate) would hold the loads in saturation at any threshold. It adds a follower current and a pole on a large gate, so it needs its own bench.
