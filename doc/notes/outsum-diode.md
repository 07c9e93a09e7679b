# outsum as a diode mirror

The plan put a regulated low-voltage input at the sum node, to hold it at a fixed level. We built outsum as a plain NMOS diode with its copy instead.

**Cause.** A regulated input of the kind used on the pins needs its sink gate at least 2.5 UT above the node it regulates, because that gate is also the drain of its cascode. At sum, held near vcm (about 190 mV), the sink gate would have to reach 255 mV at 0.8 nA, the least diode current in the low range. That needs W/L under 1/2000 at typical.

**Result.** The sum node follows the diode, from about 125 mV at I_sum = -3.2 nA to 190 mV at +3.2 nA at typical. The OTA2 and OTA3 output devices stay saturated there. Their load copies still see a drain voltage that moves with the output, and the OTA load width note records what that cost and the width chosen for it.
