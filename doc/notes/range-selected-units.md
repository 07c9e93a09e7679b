# Range-selected units

The architecture asks for a low-range and a high-range set of every device whose current scales with the range: the input and chain sinks and copies, the chain PMOS mirrors, the OTA loads, the outsum mirror and the DTMOS pairs. We built both halves and tried them together. Neither half lands yet, so the committed circuit is still the first cut, and every row that the units were meant to close stays in the pending list with the figures below. All figures are schematic, from `signoff sim` runs of the benches named.

## Input and chain sets

- Low set: the first-cut 2/10 units, 7 for the sink against 8 for the copy. High set: 4/2 units, 7 against 8, ten times the W/L. Neither set has a series switch.
- A deselected set leaves the sink gate through two 1/0.13 NMOS passes in series whose middle node is pulled to vdd, and its gates are grounded by six 0.15/0.13 pull-downs in series. Its leakage then divides between sink and copy in the signal's ratio.
- Chain PMOS mirror: 12/10 for the low range, 12/2 for the high range, each passed from the diode by an NMOS with a narrow PMOS beside it.
- The sink-gate capacitors sit on the low set's gates, so they leave with them. A fixed 50 um² capacitor on each cascode drain was needed, because without it the high-range step overshot by 500 to 800%.

| Bench | typical | slow_cold | fast_hot | First cut |
|---|---|---|---|---|
| grid_high, error_pct | 20.3 | 22.2 | 26.3 | 46.0 / 49.4 / 35.4 |
| bandwidth, in1_khz | 88.7 | 96.2 | 78.2 | 27.1 / 29.9 / 23.6 |
| bandwidth, in2_khz | 83.7 | 96.4 | 67.7 | 17.3 / 19.0 / 15.5 |
| grid_low, error_pct | 5.34 | 3.97 | 59.4 | 5.10 / 3.93 / 42.8 |
| modulator, error_pct | 5.95 | 5.51 | 12.0 | 5.88 / 5.51 / 9.70 |

The high range came close to its budget and both bandwidth rows were met with margin. The set fell short for two reasons:

- At slow_cold the headroom, loop and ripple benches reached no DC operating point, and 3 of 30 feedthrough samples at typical fell back to a transient one. The deck converges only with both low-set passes (sink gate and PMOS diode) shorted. Node guesses, more gmin and source steps, wider and longer passes and shorter pull-down stacks did not help.
- At fast_hot in the low range the input cascode runs in triode (the sink gate sits 14 mV above the pin at -4 nA), so x gets +37, -602 and +544 pA of error at 0, -4 and +4 nA. Short sink units would lift the sink gate, but 0.5 um units drift 5.8% in copy ratio from 2 to 10 nA, and 0.13 um units differ by 2% between typical and slow_cold.

## OTA and outsum sets

| Set | Devices | W/L | Gate area a device |
|---|---|---|---|
| Pair, low range | 5/10 | 1/2 | 50 um² |
| Pair, high range | 20/4 in four fingers | 5 | 80 um² |
| OTA load, low range | 44 × (0.5/0.5) in series | 1/44 | 11 um² |
| OTA load, high range | 26 × (1.5/2) in series | 1/35 | 78 um² |
| outsum, low range | 44 × (1/0.5) in series | 1/22 | 22 um² |
| outsum, high range | 26 × (1.5/2) in series | 1/35 | 78 um² |

Only devices held off at negative V_GS select the sets. The pairs have PMOS drain switches with the well on the pair side, and a PMOS holds a deselected pair's drains at the tail. The load gate nodes reach n1 through a transmission gate (low set) or a PMOS (high set), with a PMOS pull-down. The stacks have 0.15/0.13 NMOS source switches and a PMOS that lifts a deselected stack's bottom to vdd, which leaves 3 to 5 pA of leakage at fast_hot against 32 to 146 pA for a grounded stack (standalone runs at ff, 70 C). The self-cascode top devices of vcm went from 0.6/10 to 2.4/10, which puts the low-range vcm at 0.249, 0.265 and 0.180 V (typical, slow_cold, fast_hot).

| Bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| grid_low, error_pct | 4.55 | 6.50 | 34.9 |
| thd, thd_pct | 0.11 | | 0.66 |
| modulator, error_pct | | | 6.91 |
| quiescent, power_nw | 61.4 | | |
| feedthrough, 3-sigma bounds, 30 samples | -30.4 / +29.6 % | | |

thd and the modulator were met at fast_hot for the first time, and inside the OTAs each diode carried its pair device's current within 10 pA at fast_hot. The set fell short on three counts:

- Feedthrough regressed from -10.4 / +12.5% to about ±30%, because the 11 um² load units mismatch by about 5% of their current. A 66 × (1.5/1) stack of 99 um² gave -51 / +32% with 6 of 30 samples on the transient fallback. Holding the fast_hot error and the match at once needs about 150 um² at 1/44, about 150 units of 0.5 um in every stack.
- The loop bench at typical found a positive DC return ratio in one of its six operating points, and the headroom bench at slow_cold fell back to a transient operating point. Stacks of 0.5 um units take about 500 Newton iterations a point at slow_cold, against 8 for the first cut.
- The input chain still put 0.35 nA into x at fast_hot and 15 nA in the high range, so OTA1 saturated at I_in1 = +40 nA.

Earlier selections failed at fast_hot. NMOS drain and source switches gave 64% (an off 0.3/0.5 NMOS passes 1.9 nA at 70 C), and PMOS source switches on the pair gave 70% (the deselected pair conducts backwards from n1).

## Both halves together

- Input and chain sets of the first attempt, before the fixed capacitors, with the OTA and outsum sets: grid_low 4.27% at typical and 38.7% at fast_hot, grid_high 1.83% at typical and 10.9% at fast_hot, with headroom_tail at 8.65 UT at typical. At fast_hot and (4, 4) nA the gain was 0.64 of the ideal product: the input delivered 0.89 of I_in1 to x, chain 2 0.89 of I_in2 to T2, and the OTAs and outsum 0.81.
- The committed input and chain sets with the OTA and outsum sets: 34 of the grid_low points and 8 headroom points at slow_cold fell back to a transient operating point.
- The OTA pairs and high-range loads with the first-cut 8 × (4/10) low-range load, first-cut chains and outsum: grid_low 3.68, 2.97% at typical and slow_cold, but grid_high 56.1 and 60.4%, because the first-cut chains still put 15 nA into x, and the headroom bench at slow_cold fell back to a transient operating point.

## Feedthrough margin

With the bias extracted, the fixed mismatch draws change, and the 30-sample upper bound at typical moved from 12.5% to between 14.7 and 15.8%, against 15%. We tried to widen the margin without the range sets:

| Change | feedthrough sigma, 30 samples | modulator, typical |
|---|---|---|
| none | 3.81 % | 5.88 % |
| outsum stacks of 16 × (4/10), four times the area | 3.58 % | 10.5 % |
| chain sinks and copies of 4/10 units, four times the area | 2.96 % | 11.9 % |

Both cost product_typical through the phase lag of the larger gates (the modulator phase lag note), so neither was kept. With the committed bias, ota and tails layouts all extracted, the bound reads -12.0 / +12.5 % (sigma 4.09 %), and chains 2 and 3 hold most of the spread (the layout flow note gives each cell's share).

## Next

- Input chains: keep the high set's passes, but leave the low set on the sink gate with matched series switches, which the architecture allows at low current, and check that the slow_cold operating points converge before anything else.
- OTA loads: stacks of about 150 short units, with their convergence at slow_cold checked on a single OTA first, or a load diode whose gate is level-shifted from its drain.
- vcm from a replica of the load diode, so that sum and x track over temperature.
