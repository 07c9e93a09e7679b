# vcm by range

vcm comes from three stacked self-cascodes of 0.3/0.25 NMOS units, fed 0.25, 0.25 and 0.5 nA from the master gate. Each feed passes through a 0.5/9 extension in the high range, so the generator current is the same in both ranges and vcm is set by unit counts alone. Stages one and two have a top of three units over 60, stage three a top of two units over 60. In the low range a 0.3/0.13 switch (XLV, gate lo) shorts all but the nine lowest units of stage three, because the load stacks at a tenth of the current need less room.

## Window

The OTA's vcm window at 0.75 V and slow transistors, from its own note (ota_window testbench, range-switched pairs with 1/0.65 switches, 102 × (2.93/0.5) loads):

| Range | 0 C | 70 C |
|---|---|---|
| Low | 0.20 to 0.36 V | 0.24 to 0.39 V |
| High | 0.30 to 0.36 V | 0.36 to 0.39 V |

We ran the same testbench at typical and fast_hot on the OTA's first switched version (4/0.5 switches). The high range needs at least 0.31 V at typical and 0.34 V at fast_hot, and the low range 0.20 and 0.21 V; the high edges lie at 0.46 V at both.

## Levels

vcm_level testbench, bias alone, schematic, current outputs held at their pin levels and 1 pF on vcm:

| Corner | Low range | High range |
|---|---|---|
| slow_cold (ss, 0.75 V, 0 C) | 270 mV | 316 mV |
| typical | 296 mV | 349 mV |
| fast_hot | 309 mV | 374 mV |
| ss, 0.75 V, 70 C | 326 mV | 383 mV |

Every level is inside its window. The tightest margin is the high range at ss, 70 C, 7 mV under the tail's bound. The generator rises about 0.95 mV/K in the high range where the window's centre rises about 0.64 mV/K, so a lower level would only move the shortfall to 0 C (16 mV over the low edge there now).

## Attempts

- One 0.3/0.25 top unit over 12, then 20, bottom units: 306 and 318 mV at slow_cold, but fast_hot came 42 mV under ss at 70 C (334 against 376 mV), below the 0.34 V that fast_hot needs. The single top unit sat at about 1 U_T of V_GS at fast_hot and was not saturated.
- Three top units over 60 in every stage: fast_hot within 7 mV of ss at 70 C, but 304 mV at slow_cold, 4 mV over the window's low edge.
- Two top units in the last stage, as drawn: the levels above.

A generator with less slope, for example one stage made from a V_GS, would centre both ends. It was not tried.
