# Feedthrough mismatch at slow_cold

The specification holds the feedthrough row at typical only, and the plan asks for one recorded run at slow_cold, where the ratios are about 10% worse. We ran it outside CI with `signoff sim signoff/muldiv.toml feedthrough --corner slow_cold --samples 300`, on the sources of the commit that widened the OTA loads to 1/20.

| | typical, CI (30 samples) | slow_cold (300 samples) |
|---|---|---|
| Samples with a result | 30 | 275 |
| Mean | 1.0% | -0.62% |
| Sigma | 3.8% | 4.25% |
| 3-sigma bounds | -10.4% to 12.5% | -13.4% to 12.1% |

25 of the 300 slow_cold samples fell back to ngspice's transient operating point, and the DC check refused them, so they give no figure. The bounds above come from the other 275 and say nothing about those 25. Both corners stay inside the 15% of the row.
