# Switched-off pair leakage

**Seen.** With the first switch sizes (tail switch 8/0.5 and drain switches 4/0.5 on the high pair, 4/0.5 on the low pair), the deselected pair of one OTA wired as OTA1 put 22.5 pA into x in the low range and 16.3 pA in the high range at fast_hot (`signoff sim signoff/muldiv.toml pair_off --corner fast_hot --schematic`). The project row allows 10 pA. The same sizes turned loop_sign negative at fast_hot: the return ratio at I_in1 = 0 in the low range read -305 at 1 Hz (loop testbench, schematic).

**Cause.** The gate of an off switch sits at vdd, 0.6 to 0.7 V above its source and drain, and tunnels through both overlaps. In an operating point at x = 0.12 V and vcm = 0.2 V, low range, the lo pin fed 19.7 pA into XTH and 12 pA into each of XDH1 and XDH2. About half of it lands on the deselected pair's source and drains, which float as one node. That node rose to 0.218 V, 98 mV above x, and its current left through the well junction and gate of the device on x (15 pA). The overlap of XDH2 on out added 7.3 pA straight into x. At I_in1 = 0 nothing else holds x at DC, so the slope of this current with x was enough to turn the return ratio over.

**Fix.** Every switch is a single 1 um finger, since the tunnelling scales with the width under the gate edge. The runs below are the pair_off deck with the switch sizes changed, and an OTA2 operating point at ss, 0 C, 0.75 V, a 90 nA tail and the device on x at 81 nA for the drain switch's drop.

| High-pair tail and drains | Low-pair switches | Into x, low range | Into x, high range | Drain switch drop |
|---|---|---|---|---|
| 8/0.5, 4/0.5 | 4/0.5 | 22.5 pA | 16.3 pA | 4 mV |
| 4/0.5, 2/0.5 | 1/0.5 | 13.0 pA | 4.6 pA | 7 mV |
| 2/0.5, 1/0.5 | 1/0.5 | 8.0 pA | 4.6 pA | 13 mV |
| 1/0.5, 1/0.5 | 1/0.5 | 7.1 pA | 5.3 pA | 13 mV |

We took 1/0.5 throughout, then 1/0.65 so that the one-finger rows keep the Metal2 spacing (layout flow note). The committed cell gives 7.08 pA in the low range and 4.64 pA in the high range, with 2.3 and 1.8 pA into n1, which the load copies onto x (`signoff sim signoff/muldiv.toml pair_off --corner fast_hot --schematic`). With the committed switches the loop testbench at fast_hot gives return_sign 1 at all six points (return ratios at 1 Hz of 1344, 33 and 16 in the low range, 103, 77 and 17 in the high range) and 75.2 degrees of phase margin (`signoff sim signoff/muldiv.toml loop --corner fast_hot --schematic`). The return ratio of 1344 at I_in1 = 0 shows how little holds x there, so any new leakage onto x should be checked against this point.

The row's figure is summed from the terminal currents of every device that touches the deselected pair's source and drains. The extracted cell renames and splits its devices, so the testbench lists every device's currents and its post finds them by net in the netlist that was simulated. The extracted cell gives 5.12 pA in the low range and 3.10 pA in the high range (`signoff sim signoff/muldiv.toml pair_off --corner fast_hot`, ota extracted); its junction areas are those of the drawn diffusions.
