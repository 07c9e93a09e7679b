# Operating point of the headroom testbench at slow_cold

**Seen.** With the range-switched OTA, the headroom testbench at slow_cold reaches no DC operating point at (4, 4) nA in the low range: gmin and source stepping fail and ngspice falls back to a transient, which the post refuses (`signoff sim signoff/muldiv.toml headroom --corner slow_cold --schematic`). typical, fast_hot and slow transistors at 70 C converge.

**Located.** Reruns of that run's deck with the ota subcircuit changed, counting the transient fallbacks over the eight grid corners:

| ota subcircuit | Fallbacks |
|---|---|
| First cut (2/10 pair, no switches) | 0 |
| Committed | 1 |
| Committed, first-cut loads | 1 |
| Committed, high pair removed | 1 |
| Committed, high pair removed, low pair without its switches | 0 |
| Committed, low-pair tail and drain switches 2 um wide | 0 |
| Committed, low-pair tail and drain switches 4 um wide | 2 |
| Committed, with node guesses on every pair's source and drains | 2 |
| Committed, with a current tolerance of 10 fA | 2 |

The selected pair's switches set it off: at ss and 0 C a drain switch with its gate at 0 V sees only the 0.33 V of the load diode, about 0.1 V under its threshold, so it runs in weak inversion in series with a pair that does too. The count does not follow the switch width, so a width picked for it would hold only until the next change elsewhere, and we left the switches at 1 um. The ota_transfer testbench met the same kind of failure at typical, which its 10 fA tolerance cured.

**Open.** The headroom rows have no slow_cold figure. A starting point from a converged neighbour (the same deck stepping the inputs from zero to the grid corner, as the grid testbenches do) is the next thing to try in that testbench.
