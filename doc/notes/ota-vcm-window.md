# vcm window of the OTA

The OTA works between two bounds on vcm. Below the window the device on x that carries 0.9 of its tail loses its drain-source room above the load diode. Above it the tail source loses its room under vdd. With the range-switched pairs, their 1/0.65 switches and 102 × (2.93/0.5) loads, the window at 0.75 V and slow transistors is:

| Range | 0 C | 70 C |
|---|---|---|
| Low | 0.20 to 0.36 V | 0.24 to 0.39 V |
| High | 0.30 to 0.36 V | 0.36 to 0.39 V |

A vcm generator for the high range must therefore rise by about 60 mV from 0 to 70 C and hold its level within about ±15 mV at 70 C.

## How it was found

The ota_window testbench holds OTA1 and OTA2 at the grid cases (±40, +40) nA, or (±4, +4) nA in the low range, and sweeps vcm from 0.16 to 0.46 V in 10 mV steps. OTA1 sets x against a current of 0.8 of its tail drawn from x or pushed into it, and OTA2 runs at 1.8 times the unit tail with sum held at x. Each tail comes from a 12/10 PMOS mirror in the testbench. A point is inside the window when the pair device's source-drain voltage in both OTAs and both tail sources keep 4 U_T, and the DTMOS source-gate voltage stays at or under 300 mV.

The runs are `signoff sim signoff/muldiv.toml ota_window --corner slow_cold --schematic` (0 C) and the same with `--at temp=70`. Each edge below is the last point where every margin holds.

| Case | 0 C low edge | 0 C high edge | 70 C low edge | 70 C high edge |
|---|---|---|---|---|
| Low range, (+4, +4) | 0.20 | 0.41 | 0.24 | 0.45 |
| Low range, (-4, +4) | 0.16 or lower | 0.36 | 0.17 | 0.39 |
| High range, (+40, +40) | 0.30 | 0.41 | 0.36 | 0.45 |
| High range, (-40, +40) | 0.23 | 0.36 | 0.27 | 0.39 |

The (+40, +40) case sets the low edge, because there OTA2's device on x carries 81 nA into n1. The (-40, +40) case sets the high edge, because there the device on vcm carries it and lifts the common source by about 2 U_T. The DTMOS bound never limits inside the window (294 mV at 81 nA, 0 C).

Some sweep points converge only through a transient and give isolated outliers. The edges are the lowest and highest points where every margin holds, read past one outlier at 0.43 V in the low range's (+4, +4) case at 0 C, which the bench prints as its high edge. With 1/0.5 switches every edge was the same except the low range's at 70 C, which were 10 mV lower. The testbench's tails and input draw are idealised, so the figures are for the OTA alone. The headroom testbench on the whole macro has the final word.
