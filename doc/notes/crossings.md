# Crossings

The specification's ranges allow process, supply and temperature to cross, and the passives to sit at the corner opposite to the transistors. `make crossings` runs the shortest benches once, outside CI, at the six cases of sweep/crossings.toml: ss at 0.85 V and 0 C, ff at 0.75 V and 70 C, ss at 0.75 V and 70 C, ff at 0.85 V and 0 C, and the slow_cold and fast_hot transistors with the passives at bcs and wcs. The figures below are schematic, from `signoff sim sweep/crossings.toml ... --schematic` on the first-cut circuit as committed with the bias and ota layouts. The leaf testbenches of ota and tails were not part of this run.

| Bench, figure | ss 0.85 V 0 C | ff 0.75 V 70 C | ss 0.75 V 70 C | ff 0.85 V 0 C | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|---|
| grid_low, error_pct (≤ 8) | 4.23 | 42.1 | 6.61 | 7.66 | 3.93 | 42.8 |
| grid_high, error_pct (≤ 8) | 49.6 | 35.9 | 47.8 | 44.6 | 49.4 | 35.4 |
| divide, quotient_error_pct (≤ 5) | 113 | 107 | 119 | 96.9 | 112 | 109 |
| headroom, sat_margin_ut (≥ 4) | 3.10 | 0.71 | 2.09 | 2.45 | 3.01 | 0.73 |
| headroom, tail_margin_ut (≥ 4) | 7.75 | 5.55 | 2.09 | 11.8 | 3.58 | 8.89 |
| headroom, vsg_max_mv (≤ 300) | 411 | 292 | 380 | 325 | 410 | 292 |
| headroom, nmos_diode_ut (≥ 4) | 3.52 | 0.35 | 0.74 | 1.45 | 3.53 | 0.37 |
| headroom, highest pin, mV (≤ 100) | 73.8 | 91.2 | 90.1 | 73.1 | 73.8 | 91.2 |
| bias_outputs, ib1_na (4.75 to 5.25) | 5.02 | 5.12 | 5.03 | 5.02 | 5.01 | 5.17 |

## Findings

- ss at 0.75 V and 70 C is a new worst case for the tail sources. The DTMOS V_SG at 81 nA is still high (380 mV) while the rail is low, so OTA2's tail source is left 2.1 UT at (-40, +40) nA, against 3.6 UT at slow_cold. We keep it as the project row headroom_tail_slow_hot (the headroom bench at slow_cold with temp = 70) and list it as pending. The range-switched DTMOS pair is the fix, as for the same row at slow_cold.
- ff at 0.85 V and 0 C brings grid_low to 7.66 %, the closest any case comes to the 8 % limit while still meeting it. It stays a recorded figure.
- The passives at the opposite corner move no figure by more than a few tenths of a percent, because the macro holds no resistor and, apart from a few femtofarads of estimated wire load, its capacitors are MOS gates that follow the transistor corner.
- Every other miss above is a miss of the regular corners already listed in the pending list (fast_hot and the high range).
