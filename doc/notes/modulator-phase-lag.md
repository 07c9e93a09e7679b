# Modulator sideband phase

**Seen.** The first modulator run at typical gave 7.7%, almost all of it from a 14.5 degree lag of the 950 and 1050 Hz sidebands.

**Cause.** The iin2 path has five poles in the low range. The largest was the chain-2 low-voltage input at about 6 kHz. Its bandwidth is set by the cascode transconductance I_r/(n*UT) against the 100 fF sensor, divided by about 1.7 for a 60 degree margin, so with I_r = 0.5 nA it cannot pass about 11 kHz whatever the compensation capacitor.

**Fix.** The cascodes on the two sensor pins (input block and chain 2) run at 1 nA with twice the width, so the pin level is unchanged, and their compensation capacitors were halved. The modulator figure went to 5.7% at typical and the sideband lag to about 10 degrees. Power rose from 60.7 nW to 62.4 nW.
