# Chain copies on short-unit stacks

Each input chain is now the input block's regulated sink: a cascode on vbl holds the input, sink and copy are the same 100 × (3/0.5) stack on one gate, and a PMOS pair holds the copy's drain at the input through a 0.5/8 cascode. A source on the PMOS diode returns the input cascode's current, so the diode carries the input current alone.

## Failure

The first short-unit version kept the seven-against-eight trick of the long-unit chains, as 147 units of 2/0.25 in the sink against 168 in the copy. The copy's drain sat at the PMOS diode (0.5 V or so) and the sink's at the input (55 mV), and the short units' DIBL does not track the sink's V_DS term over the inversion levels of one range. The chain gain (tail over input) moved as follows, sweeping the chain-2 input with the other two at their bias current:

| Chain-2 input | 1 nA | 3 nA | 5 nA | 7 nA | 9 nA |
|---|---|---|---|---|---|
| typical | 0.921 | 1.002 | 1.024 | 1.038 | 1.049 |
| | 10 nA | 30 nA | 50 nA | 70 nA | 90 nA |
| typical, high range | 0.937 | 1.016 | 1.066 | 1.112 | 1.156 |

Only the slope of T2 against its input reaches the product, since T2 − T3 cancels a constant offset, but the slope here moved by about 4% over the low range, against 0.6% of budget for every input copy together.

## Fix

With the copy's drain regulated, the slope of T2 against its input (typical, low range) is 0.998, 1.000, 1.000 and 1.000 over the four steps of the same sweep. At fast_hot in the low range it is 0.93 from 1 to 3 nA and 0.96 to 0.97 above, because the 12/10 PMOS diode sits at 81 mV of V_SG at 1 nA and its tail copies it 5% high there.

The chains cost one 0.5 nA comparator each, about 1.5 nA from the rail in the low range.

These are standalone ngspice runs of the tails and bias schematics at the kit's tt, ss and ff models (0.8 V 27 C, 0.75 V 0 C, 0.85 V 70 C), with the 1 GΩ sensor on every input and the tails held at 0.45 V. They were not signoff benches. The chains' own bench is tails_chains, whose figures are in the stack note.

## Caveat

The long-unit history (copy drain regulation note) showed that linear chains expose the 2/10 pair's moderate inversion in the high range, which the chain-2 copy's rise had been making up. The regulated chains belong with the wide high-range pair, and grid_high is expected to worsen until that pair lands.
