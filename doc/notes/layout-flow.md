# Layout flow

The bias, ota, tails, input and outsum cells are each drawn by a short Magic Tcl script, holding the cell's rows, and one shared drawing script (layout/rows.tcl), all using the kit's MOS generators (sg13g2::sg13_lv_pmos_draw and sg13g2::sg13_lv_nmos_draw). `make layout` runs every script in layout/ and writes build/layout/CELL.gds, and `make pictures` draws doc/layout/CELL.png from that GDS with KLayout.

## Script structure

The script holds no placement or routing by hand. It reads a list of rows and draws every wire from that list.

- A row is one device type, finger width and length, a gate net and one tap net. Rows are stacked bottom to top, 3 um apart where the device type or the tap net changes.
- A row may instead list one gate net for each segment that is not a dummy. Each gate net then gets its own Metal3 track over the row.
- A segment is one generator call, written as the nets of its source and drain strips from left to right. Every finger lies between two listed nets, so `{x1 ng1 x1 b1a ... b1i vss}` is the two fingers of XT1 followed by the ten series devices XB1A to XB1J.
- A segment of one net is a dummy finger whose gate, source and drain are all on that net.
- A net listed once in a row and used nowhere else is the inner node of a series stack, and is left unwired.
- A tie row (n+ in the well for PMOS, p+ for NMOS) runs above the gate strap. Strips on the tie's net drop briefly on Metal1 and rise on Metal2 across the gate to the tie.
- Below each row there is one horizontal Metal2 track for every other source or drain net, and each strip drops to its track on Metal1. The gate strap gets a Via1 on the first finger of each segment and a Metal3 track just above it.
- Every port, gate and tie net, and every net used in more than one row, gets a vertical Metal3 trunk left of the rows. Tracks end on the trunks with a Via2. Ports are labelled on their trunks with the names read from the `.subckt` line of the schematic.
- The n-well of a PMOS row covers the whole row, its tracks and the first trunks, which carry the cell's quiet nets (iref and nsw in bias, pb in tails, see Supply ripple below).
- A cell may name apart nets (the sink gates, tail outputs, comparator sources and comparator outputs in tails). In every row their tracks come last, nearest the devices, two empty track pitches above the row's other tracks, so that no track that follows the rail runs beside them (see Supply ripple below).
- Wires are 0.3 um wide and tracks 0.8 um apart. The Metal1 wide-line rule starts above 0.3 um and the Metal2 rule above 0.39 um, so neither applies anywhere.

A section is redrawn by editing its row. A stack of a different length is a longer or shorter strip list, and a new width or length is a new row.

| Rows, bottom up | Devices |
|---|---|
| 1, 2 | XT1 with XB1A to XB1J, XT2 with XB2A to XB2J, a vss dummy at each end |
| 3 | XT3 with XY3A to XY3C, a vss dummy at each end |
| 4, 5 | XCV, XCL |
| 6, 7 | XIN, then XSW and XIP |
| 8, 9 | XO2 and XO3 in common centroid |
| 10 to 13 | XO1 and XO4 interleaved, XO5 and XO6 interleaved, XMA with XMB and XO7, then XV1 to XV3 |
| 14 | XCM in its own well on iref |

Every matched PMOS row is made of 2/8 unit fingers with a vdd dummy at each end. Inside a segment a drain strip serves two fingers and the strips at the ends serve one. Row 8 therefore runs A B B A A B B A A B (A for ib2, B for ib3), and row 9 is its mirror, so both outputs have five fingers in each row and the same mean position.

## Tails arrangement

Every chain of the tails cell has the same rows and the same order, and chains 2 and 3 are the common-centroid pair.

| Rows, bottom up | Devices |
|---|---|
| 1 | XNC1, XNC2 in two halves of three fingers with XNC3 between them, a vss dummy at each end |
| 2, 3, 4 | Sink and copy of chain 1, 2 and 3, a vss dummy at each end |
| 5 | XCD1 to XCD3 in their own well on vss |
| 6 | XPR1 with XPC1, then XPR2 and XPC2 in two halves around XPR3 with XPC3, a vdd dummy at each end |
| 7 | XPD2, XPT2, XPD3 and XPT3 as segments 2 3 3 2, a vdd dummy at each end |
| 8 | XPD1 and XPT1 as two segments, a vdd dummy at each end |

- In chain 2 the copy units XK2A to XK2D form one segment, and the sink XS2A to XS2G is joined through vss to XK2H to XK2E in the next. The copy has four units on each side of the sink, so sink and copy share a centroid to within half the segment gap, and a linear gradient leaves the copy ratio alone. The join node k2d gets a track of its own.
- The series stacks are not split between chains 2 and 3, because the seven-unit sink has no symmetric half. Chains 2 and 3 are built the same way in adjacent rows, so their copy ratios see the same gradient.
- Every diode and tail segment runs D T T D, so diode and tail share a centroid, and the segment order 2 3 3 2 gives chains 2 and 3 the same mean position.

The chain-3 to chain-2 tail ratio, at 5 nA into every input with the tails at 0.45 V, is given below. The extracted figures come from `signoff run signoff/tails.toml` and the schematic figures from `signoff sim signoff/tails.toml tails_chains --corner CORNER --schematic`.

| Corner | Schematic | Extracted |
|---|---|---|
| typical | -0.69 % | -0.67 % |
| slow_cold | -0.52 % | -0.53 % |
| fast_hot | -0.59 % | -0.49 % |

The offset is in the schematic too. Chain 2 differs from the others only in its cascode branch, which runs at twice the current. The limit is 2 %. With the apart tracks the extracted cell has 17578 um² and 724 fF of wiring capacitance (16381 um² and 742 fF before), and the chain match is the same to 0.01 % (`signoff run signoff/tails.toml`).

## Generator traps

- The draw procedures paint at the origin of the cell being edited, whatever the box says. Each segment is drawn into its own subcell and placed with `getcell NAME child 0 0 parent X Y`.
- The draw procedures do not apply the defaults, so sg13g2::sg13_lv_pmos_defaults must be merged in first. The low-voltage defaults have `conn_gates 0` and `doports 1`, and the port labels (D, S, G on every finger) would name nets in the extraction. We set `conn_gates 1 doports 0 guard 0 topc 1 botc 0` and turn the generator's vias off.
- A single finger forces `conn_gates` to 0, which leaves only the contact metal over its gate.
- With the gate contact on top only, the diffusion centre lies 0.095 um below the placement point, the strip pitch is l + 0.38 um and the gate strap centre is 0.22 um above the diffusion edge. These follow from the kit's rule set (gate_to_diffcont 0.19, gate_to_polycont 0.22, gate_extension 0.18).
- The generator's w is per finger, while the schematic's w is the total over ng fingers. A w=0.6u ng=2 device is two 0.3 um fingers.
- Magic's own `units` command is used by the generator, so a script must not define a procedure of that name.
- In Tcl, `$w / 2` is an integer division when w is written as 5. It misplaced a tap row over a gate contact and gave Cnt.b, Cnt.e, Cnt.f, Gat.d and M1.b errors.
- In a script named on Magic's command line, `getcell` after loading a second cell stops with "Box tool must be present" unless a box was set in the top cell first.

## DRC

- The contact metal of a 0.3 um finger is 0.26 by 0.16 um, under the Metal1 area rule (M1.d, 0.09 um²). The unwired inner nodes of the series stacks get a short Metal1 stub.
- The generator's devices pass as drawn. Segments in a row are 1 um apart, strip centre to strip centre.
- DRC runs on one thread and takes about 6 s for the bias cell.

## LVS

- signoff drops a dummy only when its gate, source and drain are on one net. A finger at the end of a shared diffusion, whose gate is on the row's gate strap, counts as a device and fails the device count. Dummies are therefore separate one-finger segments beside the array, tied to vdd or vss.
- Parallel fingers merge, so a schematic device with ng fingers matches separate fingers in the layout. Series devices do not merge, so each element of a stack must be its own finger.
- XCM (source, drain and well on iref, gate on vdd) and the capacitors XCV and XCL are compared as devices, because their gates are on another net.
- A PMOS well on another net than vdd must be its own n-well with its own tap, at least 3 um from the vdd well here. The XCD capacitors of tails have their well on vss, and the same 3 um keeps that well clear of the NMOS rows.
- Every port of the `.subckt` line must be labelled on a drawn shape. A port that no device uses has no trunk, so tails lost its unused hi and lo ports.

## Supply ripple

The bias wiring capacitance raised ripple_10k, a row that the schematic meets. Its worst case is slow_cold. The figures below are from `signoff sim signoff/muldiv.toml ripple --corner slow_cold -j 2`, with only the bias cell extracted, except the first extracted row, which is from `signoff run signoff/muldiv.toml -j 2`.

| Layout of the bias cell | ripple_10k at slow_cold |
|---|---|
| Schematic | 52.4 pA |
| Extracted, rail tracks beside the output tracks under each row | 74.2 pA |
| Extracted, rail strips raised to the tie | 66.5 pA |
| Extracted, well under the tracks and under the iref and nsw trunks (committed) | 60.9 pA |

The limit is 64 pA. The committed layout gives 57.6 pA at typical and 30.3 pA at fast_hot, against 48.3 and 23.2 pA for the schematic. ripple_100k, a stretch row, reads 151 pA at typical against 78 pA.

- Rail ripple reaches the output through the master gate (iref), which must follow vdd. Its only intended capacitance is XCM, to vdd. In the extracted netlist of the second layout, deleting every bias wiring capacitor gave 51.0 pA, and keeping only the 25 fF from iref to vss gave 56.9 pA.
- That iref to vss capacitance was the fringe of the PMOS gate ends 0.4 um from the edge of a well that stopped below the diffusion. With the well carried down over the tracks it fell to 1 fF, while each output's capacitance to vdd rose from about 3 fF to 4 to 7 fF. The two effects are of the same order per femtofarad, so the next cells should keep every node that carries the rail's ripple (a mirror gate tied to vdd by a capacitor) far from well edges, and every output away from rail wiring.
- A Metal2 rail track 0.5 um from an output track along a 190 um row adds 10 to 15 fF from vdd to that output.

With the tails cell drawn and all three cells extracted in the top, ripple_10k read 77.5 pA at slow_cold, against 62.8 pA with every tails wiring capacitor deleted from the same extracted netlist. The figures below are from `signoff sim` of the ripple bench at slow_cold with bias, ota and tails extracted, and from reruns of its deck with groups of tails capacitors deleted.

| Layout | ripple_10k at slow_cold |
|---|---|
| Tails tracks in the order of first use, pd2 tail2 pd3 tail3 under the tail row | 77.5 pA |
| The same, with every tails wiring capacitor deleted | 62.8 pA |
| Tail tracks apart from the diode gate tracks | 72.1 pA |
| Tail and sink-gate tracks apart (committed tails layout) | 69.7 pA |
| The committed tails layout, with the master capacitor XCM of bias doubled to 1600 um² (committed) | 58.4 pA |

- The PMOS diode gates pd1 to pd3 follow the rail, so a capacitor from a pd track to a tail track injects rail ripple into the tail as a capacitor to vdd would: 10 mV at 10 kHz through 15 fF is 9.4 pA. In the first tails layout tail2 lay between pd2 and pd3 (29 fF) and tail3 beside pd3 only (13 fF), so T2 and T3 received unequal ripple. Deleting the pd-to-tail capacitors alone gave 68.1 pA.
- The sink gates nd1 to nd3 had tracks interleaved with the pd tracks in the regulation row (nd2 between pd1 and pd2). Deleting every nd capacitor gave 71.7 pA from 77.5 pA.
- With both sets apart, the remaining tails capacitors add 6.9 pA; pd to vss (2.2 pA) and the tails' own capacitance to vdd (3.9 pA) are most of it.
- The schematic itself holds most of the ripple: every bias output ripples by 1 % of its current (49 pA of 5 nA at slow_cold), because the master gate follows the rail only to 2.3 %, held by XCM against the 100 fF of the reference pin. In a rerun of the schematic ripple deck at slow_cold with the I_S and I_S' gates moved to an ideal source at the operating V_SG, ripple_10k fell from 52.2 to 18.1 pA, because I_S enters at the iin1 pin and leaves at x, and the input's sink-gate pole near 10 kHz keeps the two from cancelling. A low-pass from iref to a separate gate for I_S and I_S' (two 0.15/10 PMOS in series, gate on vss or vcm, and 3 pF to vdd) did not help: 57.5 and 49.1 pA at slow_cold (`signoff sim signoff/muldiv.toml ripple --corner slow_cold --schematic` on each variant), because that gate still has about 1 % of its capacitance to ground in the output devices' overlap. Doubling XCM took the schematic from 52.2 to 41.6 pA at slow_cold (the same command); the master row has room for the sixteen fingers, so the bias area is unchanged.

## Extraction

- Magic writes `pre_layout=0` on every extracted device and puts all spare diffusion of a net on one device. One of XCM's fingers reads a source of 155 um² with a perimeter of 1.7 mm.
- The extracted bias gives a slightly higher I_B1 than the schematic (table below). Zeroing the junction areas or setting `pre_layout=1` in the extracted netlist leaves the typical value at 5.0585 nA, so neither causes the difference.
- A testbench that probes a device inside a drawn cell (`@n.xdut.xbias.xma...`) fails once that cell has its layout key, because the extracted devices have other names. The operating testbench leaves the bias and tails devices out, the bias testbench prints its supply and ground currents instead, and the tails testbench its three tail currents.

- The extracted bias holds its mismatch statistics but draws other samples, because every finger is a device of its own and the draws follow the netlist. The feedthrough row sits close to its limit, so its 30-sample bound moves with any layout change (14.7 % for the first cut and 15.8 % for the committed layout, from `signoff run signoff/muldiv.toml -j 2`). With 100 samples at typical (`signoff sim signoff/muldiv.toml feedthrough --corner typical --samples 100 -j 2`) the extracted bias gives a sigma of 4.45 % and bounds of -12.6 and 14.2 %, and the schematic a sigma of 3.92 %, with 2 of the 100 runs falling back to a transient operating point.

With bias, ota and tails extracted (the committed layouts) the 30-sample bounds at typical are -12.0 and 12.5 %, sigma 4.09 % (`signoff run signoff/muldiv.toml`). The share of each cell in that spread, from `tclsh sweep/share.tcl RUN feedthrough ft_pct 30 tails ota bias outsum input` on the run folder of `signoff sim signoff/muldiv.toml feedthrough --corner typical --samples 30`, which reruns the first sample's deck for seeds 1 to 30 with the kit's mismatch switched off outside one cell:

| Mismatch only in | sigma of ft_pct |
|---|---|
| tails | 3.01 % |
| ota | 1.73 % |
| bias | 1.53 % |
| outsum | 1.23 % |
| input | 0.02 % |

Chains 2 and 3 set the feedthrough: with I_in2 = 0 the product is I_in1 (T2 - T3)/T1, so their tail mismatch is the error, while the input block only scales a zero. An estimate from the kit's mismatch coefficients (3.9 mV um for the NMOS and 2.2 mV um for the PMOS threshold) puts most of a chain's share in the seven-unit NMOS sink against the eight-unit copy (about 1.4 % of the current, 2/10 units) and less in the 12/10 PMOS mirror (about 0.8 %); it was not simulated device by device.

| Figure (signoff sim, typical unless named) | Schematic | Extracted |
|---|---|---|
| I_B1, bias_outputs, typical | 5.015 nA | 5.059 nA |
| I_B1, bias_outputs, slow_cold | 5.011 nA | 5.044 nA |
| I_B1, bias_outputs, fast_hot | 5.169 nA | 5.202 nA |
| grid_low error_pct, top with bias extracted | 5.10 % | 5.57 % |
| grid_low error_pct, top with bias and tails extracted | 5.10 % | 5.61 % |

The bias_outputs figures come from `signoff sim signoff/bias.toml bias_outputs --corner CORNER`, with and without `--schematic`. The grid_low figures come from `signoff sim signoff/muldiv.toml grid_low --corner typical -j 2`, with and without `--schematic`, where only the bias cell has a layout.

## OTA cell

The ota cell has thirteen rows, drawn with the same shared script as the bias cell.

| Rows, bottom up | Devices |
|---|---|
| 1 | XD_1 to XD_51, then XC_1 to XC_51, a vss dummy at each end |
| 2 | XC_52 to XC_102, then XD_52 to XD_102, a vss dummy at each end |
| 3, 4 | XPL1 in its own well on inp, XPL2 in its own well on inn |
| 5, 6 | XPH1 in its own well on inp, XPH2 in its own well on inn |
| 7 to 10 | XDL1, XDL2, XDH1 and XDH2, each in a well on its pair-side drain (dl1, dl2, dh1, dh2) |
| 11, 12 | XHL1 with XHL2 in a well on sl, XHH1 with XHH2 in a well on sh |
| 13 | XTL and XTH in a well on tail |

- Each load stack is split into halves of 51 units that cross between the two NMOS rows, so both stacks have the same centroid. The half-stack nodes d_51 and c_51 appear in two rows and therefore get tracks and trunks. The script names the inner nodes as circuit/stack.tcl does.
- A DTMOS row has its gate net as its tap net, so the gate strap and the well tie land on one trunk. Rows 3 to 6 alternate inp and inn, so every pair device gets a well of its own, 3 um from the next.
- The pairs have no dummies. A dummy in a DTMOS well would sit on an input net and add gate capacitance to x.
- The switches are single fingers 0.65 um long. At 0.5 um the Metal2 riser of the well strip comes 0.14 um from the gate via of the same finger (M2.b asks for 0.21 um), and a one-finger row always has its tap strip beside its first gate.
- LVS names a well with no tie by its position and reports inn lacking one sg13_lv_pmos body, which is how the planted fault of a floating DTMOS well (XPL2's well on a net of its own) is caught.

The offset row drives a 5 nA tail from a 2/8 PMOS mirror and holds both inputs and the output at 0.2 V, low range. Its deck relaxes the current tolerance to 10 fA, because with 1 fA the schematic's operating point at typical fell back to a transient. The figures below are from `signoff run signoff/ota.toml` (extracted) and `signoff sim signoff/ota.toml ota_transfer --corner CORNER --schematic`.

| Corner | Offset, schematic | Offset, extracted | Load diode level, schematic |
|---|---|---|---|
| typical | 1.087 % | 1.068 % | 215 mV |
| slow_cold | 1.378 % | 1.372 % | 292 mV |
| fast_hot | -0.436 % | -0.477 % | 125 mV |

The first cut's 1/20 loads gave -9.96 % at fast_hot, where the load diode sat near 2 U_T. With the short-unit stacks the row's bound is 3 %. The extracted cell has 12743 um² and 259 fF of wiring capacitance. DRC runs in about 15 s.

## Input cell

The input cell has eleven rows, drawn with the same shared script. Each drawn cell drops the estimated wire loads of its schematic, so circuit/input.spice and circuit/outsum.spice no longer carry their cparasitic elements.

| Rows, bottom up | Devices |
|---|---|
| 1 to 4 | XNA_1 to XNA_16 and XNB_1 to XNB_16 in quarters of four units, crossed as A B, B A, B A, A B, a vss dummy at each end |
| 5, 6 | XS1_1 to XS1_50 then XS2_1 to XS2_50, and XS2_51 to XS2_100 then XS1_51 to XS1_100, a vss dummy at each end |
| 7 | XNC_1 to XNC_8, a vss dummy at each end |
| 8 | XNX, a vss dummy at each end |
| 9 | XCD in its own well on vss |
| 10 | XPAA with XPAB, then XPBA with XPBB, a vdd dummy at each end |
| 11 | XPR and XPX as R X X R, then XPT, a vdd dummy at each end |

- Sink and copy are split into halves of 50 units that cross between rows 5 and 6, as the ota loads are, so both stacks share one centroid. The comparator mirror is crossed the same way over four rows, which share its centroid in both directions.
- With the comparator mirror in two rows of eight units a side, as in tails, the cell was 190 um wide and 15609 um². Four rows bring it to 11356 um².
- pb is the cell's quiet net, and nd and x are its apart nets, for the reasons given under Supply ripple.

The pin-level row drives 1, 5 and 9 nA (low range) and 10, 50 and 90 nA (high range) into the pin, with x held at 0.2 or 0.3 V. Its deck builds the master gate and vbl as the bias cell does (ten 2/8 master units on the reference, a 2/8 unit feeding a diode of 128 units of 0.5/0.5), because with the bias schematic in the deck the operating points at slow_cold fell back to a transient. Each range is one DC sweep from its lowest current for the same reason. The limit is the specification's 100 mV. The extracted figures below are from `signoff run signoff/input.toml` and the schematic ones from `signoff sim signoff/input.toml input_pin --corner CORNER --schematic`.

| Corner | Pin at 1 / 5 / 9 nA, extracted | Pin at 10 / 50 / 90 nA, extracted | Highest pin, extracted | Highest pin, schematic |
|---|---|---|---|---|
| typical | 59.5 / 60.4 / 61.0 mV | 75.3 / 76.0 / 76.6 mV | 76.6 mV | 76.6 mV |
| slow_cold | 53.9 / 53.4 / 53.9 mV | 69.9 / 70.3 / 70.6 mV | 70.6 mV | 70.6 mV |
| fast_hot | 62.9 / 68.5 / 70.5 mV | 83.3 / 85.1 / 86.7 mV | 86.7 mV | 86.8 mV |

The bench also prints the copy out of x against the pin current. These figures include the 1 TOhm shunts on the stack nodes, 30 to 40 pA, which put the copy 4.4 % low at 1 nA at typical. In standalone reruns of the extracted decks without the shunts the copy read 0.66 % low at 1 nA and 0.35 to 0.39 % low from 5 to 50 nA at typical, and 2.9 to 4.3 % low in the low range at fast_hot, while the low-range operating points at slow_cold fell back to a transient. The shunts therefore stay in this configuration, and the pin level moves by less than 0.3 mV without them. The extracted cell has 11356 um² and 457 fF of wiring capacitance.

## Outsum cell

outsum is two rows drawn as the ota loads are: diode and copy in halves of 51 units that cross between the rows, a vss dummy at each end. The extracted cell has 1609 um² and 154 fF of wiring capacitance.

The copy-error row drives I_0 + I_sum into sum, with I_0 at 4 nA (low range) or 40 nA (high range) and I_sum at minus, zero and plus full scale (3.2 or 32 nA), and holds the copy drain at the 0.3 V of the output. The figure is the copy less the diode current, in percent of the range's full scale, and the limit is the 0.6 % of full scale that the error budget gives to outsum. The configuration leaves out the 1 TOhm shunts of the top. On the 202 stack nodes they took about 50 pA from the copy, which read 2.1 % of full scale low at typical in the low range with them, against 0.45 % without, and this cell reaches its operating points without them.

| Corner | Low range, minus / zero / plus | High range, minus / zero / plus | Worst, extracted |
|---|---|---|---|
| typical | -0.02 / -0.23 / -0.45 % | -0.05 / -0.33 / -0.68 % | -0.68 % |
| slow_cold | -0.03 / -0.19 / -0.38 % | -0.04 / -0.29 / -0.58 % | -0.58 % |
| fast_hot | +1.82 / +0.81 / +0.15 % | 0.00 / -0.58 / -1.20 % | +1.82 % |

The figures are from `signoff run signoff/outsum.toml`. The schematic (`signoff sim signoff/outsum.toml outsum_copy --corner CORNER --schematic`) gives the same within 0.1 % of full scale. The row is missed at typical and fast_hot. At fast_hot in the low range sum sits far under the 0.3 V output and DIBL raises the copy (outsum DIBL note). In the high range the copy at 72 nA runs 0.30 % (typical) to 0.53 % (fast_hot) of its current low, more than the DIBL that the outsum_point bench shows there, and we have not traced the rest. Neither moves with the layout.

## Input and outsum in the top

The top benches still simulate input and outsum from their schematics. On a copy of signoff/muldiv.toml that gives both cells their layout keys, `signoff sim CONFIG modulator --corner typical` and `signoff sim CONFIG grid_low --corner typical` ran with all five cells extracted, and every operating point of both decks was a DC one (the low-range seed came from the settling transient, as in the sign-off).

| Figure at typical | input and outsum from their schematics (sign-off run of ff7a001) | All five cells extracted |
|---|---|---|
| modulator error_pct | 6.23 % | 6.22 % |
| grid_low error_pct | 10.5 % | 10.49 % |

The operating bench probes the XPR and XPX devices of the input cell by name, so it must read their currents another way once input has its layout key, as it does for bias and tails.

