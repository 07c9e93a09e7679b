# Grid figures with the switched-pair OTA

The switched-pair OTA was run in the whole macro with the other blocks as they stand on main (long-unit input, tails and outsum). All runs are `signoff sim signoff/muldiv.toml BENCH --corner CORNER --schematic`.

| Row | Run | Figure | Limit |
|---|---|---|---|
| error_low | grid_low, fast_hot | 47.1 % | 8 % |
| product_corners | modulator, typical / slow_cold / fast_hot | 6.33 / 5.76 / 7.76 % | 8 % |
| thd | thd, fast_hot | 2.15 % | 2 % |
| error_high | grid_high, typical | 29.8 % | 8 % |
| error_high | grid_high, slow_cold | 28.9 % | 8 % |
| loop_sign | loop, fast_hot | 1 | 1 |
| loop_stability | loop, fast_hot | 75.2 degrees | 60 degrees |
| headroom_nmos_diode | headroom, typical / fast_hot / slow, 70 C | 3.85 / 1.23 / 3.33 U_T | 4 U_T |
| headroom_dtmos_vsg | headroom, typical / fast_hot / slow, 70 C | 247 / 170 / 251 mV | 300 mV |
| headroom_tail_slow_hot | headroom, slow, 70 C | 5.89 U_T | 4 U_T |

The headroom testbench at slow_cold falls back to a transient operating point at (4, 4) nA in the low range, so it gives no figures there; a current tolerance of 10 fA did not help. "Slow, 70 C" is slow_cold with `--at temp=70`. The grid rows miss with causes outside the OTA, found from operating points of the same decks.

## High range

At (40, 40) nA and typical, the tails chains deliver 55.9 nA for the 50 nA of I_B1 and I_B3, and 116 nA for the 90 nA of I_B2 + I_in2, so T2 - T3 is 60 nA instead of 40. The OTA pairs themselves stay in weak inversion: OTA2's tail divides 97.3 to 18.8 nA. With the first cut's 2/10 pair in the same deck, the (40, 40) output is 31.3 nA against 37.4 nA, because that pair leaves weak inversion at 116 nA and flattens its tanh by about as much as the chain gains. The error_high of 7.4 % on main therefore rested on two errors that cancelled, and the wide pair uncovers the chain's copy ratio at high current.

## Low range at fast_hot

With the first cut's OTA in the same deck, grid_low at fast_hot gives 39.8 % (the run folder's deck rerun with that subcircuit). The new OTA alone is within 0.5 % at fast_hot (ota_transfer), so the difference lies in how the loads meet the rest. At (0, 0) sum sits at 0.109 V, 17 mV under the OTA2 and OTA3 load diodes (0.126 V), so both load copies run 3.3 % low near triode and put 0.18 nA (5.6 % of full scale) into sum. The output reads -0.35 nA there, so the loads account for about half of the offset and the rest comes after sum. The copies need sum at or above the load diode level at fast_hot, which outsum sets.

We have not made three attempts on these rows from the OTA, because the remaining error in both lies in the chains and outsum, which are being rebuilt on short units.
