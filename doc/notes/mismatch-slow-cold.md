# Feedthrough mismatch at slow_cold

The specification holds the feedthrough row at typical only, and the plan asks for one recorded run at slow_cold, where the ratios are about 10% worse. `make mismatch` runs it outside CI (`signoff sim signoff/muldiv.toml feedthrough --corner slow_cold --samples 300 --schematic`) and sweep/mismatch.tcl takes the mean and sigma of the samples. The figures below are schematic, on the first-cut circuit as committed with the bias layout.

| | slow_cold, 300 samples |
|---|---|
| Samples with a DC operating point | 282 |
| Mean | -0.80 % |
| Sigma | 4.40 % |
| 3-sigma bounds | -14.0 % to 12.4 % |

18 samples (24, 37, 96, 102, 125, 138, 159, 174, 185, 197, 199, 207, 210, 257, 267, 275, 293 and 298) reached no DC operating point. ngspice's gmin and source stepping both failed and it fell back to a transient operating point, which the DC check refuses. The values those runs printed all lie between -0.38 and -0.01 %, close to the nominal output and far inside the spread of the converged samples, which is what a bias left unsettled by the transient fallback gives rather than a real mismatch result. So they have no figure, and the bounds above say nothing about them. An earlier run on the same circuit before the bias layout lost 25 samples the same way (bounds -13.4 % to 12.1 % from 275).

## Output offset

`make mismatch` also runs the offset bench (both inputs at zero, both ranges) over 30 samples at typical, all of which reached an operating point.

| Range | Mean | Sigma |
|---|---|---|
| Low (3.2 nA full scale) | 61 pA | 113 pA |
| High (32 nA full scale) | 874 pA | 845 pA |

The high-range mean offset is 2.7% of its full scale, most of it the first-cut input chain's zero-input current into x (the high range note).
