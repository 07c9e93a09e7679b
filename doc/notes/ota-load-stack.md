# OTA load stack

Each OTA load side is a stack of 102 units of 2.93/0.5 (W/L 1/17, 150 um² of gate), one geometry for both ranges and no switch at its gates.

## Mismatch

The copy ratio was measured with `signoff sim signoff/muldiv.toml load_match --corner typical --schematic --samples 30` (copy drain at 0.3 V). Copy error in percent of the diode current:

| Diode current | Mean | Sigma | Diode level |
|---|---|---|---|
| 0.5 nA | -6.72 | 1.12 | 160 mV |
| 5 nA | -1.28 | 1.11 | 240 mV |
| 50 nA | -0.50 | 0.78 | 338 mV |

The first cut's loads had 320 um² a side, so by area alone the ota share of the feedthrough spread (1.73 % sigma, layout flow note) grows by up to 1.46 times. With these loads the feedthrough sigma at typical is 3.67 % over 30 samples, schematic, and its mean moves (feedthrough with the short-unit OTA loads note).

## Copy error by corner

Nominal copy error from `signoff sim signoff/muldiv.toml load_match --corner CORNER --schematic`:

| Corner | 0.5 nA | 5 nA | 50 nA | Diode at 0.5 nA |
|---|---|---|---|---|
| typical | -6.62 % | -1.18 % | -0.42 % | 160 mV |
| slow_cold | -10.0 % | -1.44 % | -0.40 % | 242 mV |
| fast_hot | +10.4 % | -0.30 % | -0.61 % | 67 mV |

The negative errors at typical and slow_cold come from the simulator, not from the devices. The sign-off options put `rshunt=1e12` on every node, and a stack of 102 units has over 200 inner nodes (the kit's model adds its own), each a few hundred millivolts above ground. The same deck at typical without `rshunt` gives -0.14, -0.21 and -0.28 %, as the mirror map does (-0.3 % at 0.5 nA). The shunts take 30 to 70 pA from each stack, which is 1 to 2 % of the low range's full scale at every OTA load, so figures of the low range at typical and slow_cold carry it too. The option is shared by every bench, so we have left it alone and flag it here.

At fast_hot the +10 % at 0.5 nA is the diode in triode: 67 mV is 2.3 U_T, which misses headroom_nmos_diode (see the load headroom note).
