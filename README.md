# muldiv: nanowatt current-mode multiplier/divider

muldiv forms I_out = I_in1·I_in2/I_B1 from three identical DTMOS OTAs on the IHP SG13G2 low-voltage devices, from a 0.75 to 0.85 V rail over 0 to 70 C. It serves the always-on telemetry domain of a power-management chip, where it multiplies a load-current sense by a rail-voltage sense for the fuel-gauge integrator. The low range runs on 5 nA bias with 3.2 nA full scale, the high range on 50 nA with 32 nA. Driving ib1_in from outside turns it into a divider.

OTA1, tailed by I_B1 and fed back on itself, is a current-controlled grounded resistor: node x settles at vcm - 2nU_T·artanh(I_in1/I_B1). OTA2 (tail I_B2 + I_in2) and OTA3 (tail I_B3, inputs swapped) see the same voltage, their tanh undoes the artanh, and their summed output (T2 - T3)·I_in1/T1 carries the product. The sensor pins enter through regulated low-voltage inputs held near 2.5 U_T (60 to 90 mV over the corners and the grid), so the 1 GOhm sensors lose little current.

## Block diagram

```
 iref  range                                            vdd
   |     |                                               |
 +-+-----+---------------------------------------------+ |
 | bias: PMOS master (x1/x10), PMOS outputs,            |-+
 |       self-cascode vcm and input cascode gate        |
 +--+-------+------+------+------+------+-----+-----+---+
  ib1_out  ib2    ib3    I_S    I_S'   I_0   I_0'  vcm, vbl
    :       |      |      |      |      |     |
 ib1_in  iin2      |    iin1     |      |     |
 +--+-------+------+--+ +-+------+-+    |     |
 | tails: three low-  | | input:   |    |     |
 | voltage input      | | iin1     |    |     |
 | chains, PMOS tails | | into x   |    |     |
 +--+-------+------+--+ +----+-----+    |     |
  T1|     T2|    T3|         | x        |     |
 +--+---+ +-+----+ +-+----+  |          |     |
 | ota1 | | ota2 | | ota3 |<-+-- vcm    |     |
 +------+ +--+---+ +--+---+             |     |
             +---+----+ sum             |     |
                 |                      |     |
             +---+----------------------+-----+--+
             | outsum: class-A NMOS mirror        |--- iout (0.3 V, 200 fF)
             +------------------------------------+
```

## Results

Figures from the sign-off run inside `.ci/run` on a clean clone of commit ae59545, with all five cells extracted from their layouts. Every bench on the top started from a seed solved at its own corner (operating points on the short-unit core note), so every figure below comes from a DC operating point. Commits after ae59545 change documents, the reasons on signoff/pending, the long records on the model and where the layout scripts keep their shared procedures (every cell's GDS compares equal in a KLayout layout diff), not the circuit, the benches or the rows. Typical is tt, 0.8 V, 27 C, slow_cold ss, 0.75 V, 0 C, and fast_hot ff, 0.85 V, 70 C. Misses stand on signoff/pending with their reasons.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| product_typical | ≤ 8 % | 6.20 | | | met |
| product_corners | ≤ 8 % | 6.20 | 5.84 | 7.15 | met |
| error_low | ≤ 8 % | 10.5 | 9.67 | 25.9 | open |
| error_high | ≤ 8 % | 7.72 | 7.95 | 11.6 | open |
| feedthrough | -15 to 15 % | 3 sigma -15.8 to +11.6 (30 samples, -11.4 to +6.2) | | | open |
| thd | ≤ 2 % | 0.72 | 0.74 | 1.20 | met |
| bandwidth_in1 | ≥ 40 kHz | 71.8 | 76.0 | 64.4 | met |
| bandwidth_in2 | ≥ 40 kHz | 61.3 | 65.6 | 54.9 | met |
| ripple_10k | ≤ 64 pA | 51.1 | 49.6 | 42.9 | met |
| quiescent_power | ≤ 65 nW | 64.4 | | | met |
| model_agreement (model against extracted top) | ≤ 3 % | 0.51 | 0.72 | 1.02 | met, but see model-form on signoff/pending |
| headroom_saturation | ≥ 4 UT | 4.29 | 3.46 | 2.08 | open |
| headroom_pin_iin1, iin2, ib1_in | ≤ 100 mV | 76.2 | 70.4 | 85.7 | met |
| headroom_dtmos_vsg | ≤ 300 mV | 237 | 295 | 161 | met |
| headroom_nmos_diode | ≥ 4 UT | 3.73 | 7.33 | 1.03 | open |
| headroom_tail | ≥ 4 UT | 8.29 | 5.91 | 10.5 | met |
| headroom_tail_slow_hot | ≥ 4 UT | | 3.72 (ss, 0.75 V, 70 C) | | open |
| loop_stability | ≥ 60 deg | 72.4 | 72.3 | 76.9 | met |
| loop_sign | +1 | 1 | 1 | 1 | met |
| loop_settling_low, loop_settling_high | ≤ 1 mV | 0.032, 0.016 | 0.0044, 0.0057 | 0.053, 0.059 | met |
| input_loop_damping | ≤ 10 % | 0.12 | 0.028 | 0.013 | met |
| range_change_low, range_change_high | ≤ 1 % | 0.022, 0.0006 | 0.0081, 0.0005 | 0.013, 0.0005 | met |
| divide_transistors | ≤ 5 % | 9.68 | 8.57 | 14.3 | open |
| pair_off_leakage | ≤ 10 pA | | | 5.12 | met |
| ripple_100k (stretch) | ≤ 64 pA | 149 | 148 | 147 | printed |
| divide_model (stretch, model) | ≤ 5 % | 17.2 | 16.5 | 31.6 | printed |

product_typical and product_corners give the worst error of one spectral line of the output (the 950 and 1050 Hz sidebands and the 50 Hz and 1 kHz lines) against the ideal product, and the error of the output in time is larger, because the sidebands lag and the errors of the lines add.

The muldiv configuration's specification check ended OPEN in that run: 21 of its 28 rows passed, and every row that failed is on signoff/pending. Both planted faults of the top were caught, the OTA3 fault by product_typical (169%) and the wrong-chain fault by model_agreement (196 to 209%). model_agreement is met, but a review found that in the high range the model's added terms are fitted through the very points that the row judges, so the row cannot see an error of the model's form (design review R37 to R39, model-form on signoff/pending). muldiv ended SIGNOFF OPEN. bias, input, ota and tails ended SIGNOFF PASS (DRC zero, LVS match and each cell's own row: bias_ib1 5.06, 5.05 and 5.17 nA, input_pin_level 76.6, 70.6 and 86.7 mV, ota_offset 1.07, 1.37 and -0.48%, tails_chain_match within 0.0004%, and the floating-well fault of ota caught). outsum ended SIGNOFF OPEN with DRC zero and LVS match, and its copy-error row at -0.68, -0.58 and +1.82% against 0.6% is on the pending list. All 246 tests passed, and .ci/run exited 0 after 75 minutes.

## Use

```
make sim     # modulator bench at the typical corner, prints its figures
make test    # measurement and netlist-rule tests, ends on 'N passed, N failed'
make layout  # GDS of every drawn cell from its Magic script, into build/layout/
```

`make signoff` builds the layouts and runs the whole sign-off, `make crossings` and `make mismatch` the records outside CI (the crossings and slow_cold mismatch notes), `make model` the model bench at the three corners and `make linearity` and `make spectrum` the long records on the model (the model note), `make datasheet-runs` and `make plots` the datasheet's runs and curves (doc/datasheet.md), `make pnp` its parasitic PNP estimate, `make pictures` redraws the layout pictures in doc/layout/, `make bench BENCH=loop CORNER=slow_cold` one bench at one corner, and `make sweep` the device sweep.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, the IHP SG13G2 kit under $PDK_ROOT, and Icarus Verilog (iverilog and vvp) for the model. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Blocks

| Cell | Contents |
|---|---|
| ota | Two DTMOS PMOS pairs, 4/10 for the low range and 10/2 for the high range, each device in its own n-well tied to its gate, selected by 1/0.65 PMOS tail and drain switches with a deselected pair's drains held at its source; NMOS mirror load of 102 units of 2.93/0.5 in series on each side (W/L = 1/17), shared by both ranges |
| input | Regulated low-voltage input on iin1: an NMOS cascode of eight 0.5/0.5 units on vbl holds the pin, a sink of 100 units of 3/0.5 in series (W/L = 1/17) takes I_S + I_in1, and an equal copy on the same gate draws the same current out of x through a cascode, whose gate a PMOS pair on 0.5 nA drives so that the copy's drain sits at the pin; a source returns the cascode current to x |
| tails | Three chains built like the input block, each with its own regulated copy drain, each copy feeding a 12/10 PMOS diode whose mirror is the OTA tail source; chain 2 carries iin2 and I_B2 |
| bias | PMOS master of ten 2/8 units on iref, nine of them switched off by range for the x10 high range and held at vdd while off, with about 24 pF of accumulation PMOS (1600 um²) from its gate to vdd; ten-unit outputs for I_B1, I_B2, I_B3, I_S and I_S', eight-unit outputs for I_0 and I_0'; the range inverter that makes lo; three stacked self-cascodes of 0.3/0.25 units for vcm, fed from the master gate at a current that does not scale with the range; a stack of 128 units of 0.5/0.5 for the cascode gate vbl |
| outsum | NMOS diode of 102 units of 2.93/0.5 in series on sum, carrying I_0 + I_sum, and an equal copy on iout against I_0', with no drain loop |

Every leaf cell is drawn from the kit's device generators by short Magic Tcl scripts in layout/, one per cell with its own rows, sharing layout/stacks.tcl, which names the strips of a series stack, and layout/rows.tcl, which places the rows and draws every wire on a fixed pattern of tracks and trunks. I_B2 and I_B3 are a common-centroid pair in bias, the two OTA load stacks share one centroid, chains 2 and 3 of tails sit in identical rows with their PMOS mirrors interleaved 2 3 3 2, and the sink and copy stacks of input and the diode and copy stacks of outsum each share one centroid. Each drawn cell has its own configuration (signoff/bias.toml, ota.toml, tails.toml, input.toml, outsum.toml), which checks DRC, LVS, extraction and one row on that cell alone, and the ota configuration plants a floating DTMOS well, which LVS catches. Every bench on the top simulates all five cells extracted.

| Cell | Area | Wiring capacitance | Picture |
|---|---|---|---|
| bias | 30671 um² | not read since the redraw | doc/layout/bias.png |
| ota | 12743 um² | 259 fF | doc/layout/ota.png |
| tails | 35326 um² | 1615 fF | doc/layout/tails.png |
| input | 11356 um² | 457 fF | doc/layout/input.png |
| outsum | 1609 um² | 154 fF | doc/layout/outsum.png |

Every NMOS mirror is a series stack of short units (0.25 to 0.5 um), one geometry for both ranges, typed out by circuit/stack.tcl. At fast_hot a 10 um NMOS passes 11.3 nA per square at V_GS = 0 and a 0.5 um unit 1.7 nA, so the short stacks stay out of triode down to a nanoamp. The kit's device subcircuits fill in the junction areas and perimeters (checked on one OTA device in an operating-point listing), and a drawn cell's extracted wiring replaces the estimated wire load that its schematic carried. Every run uses `method=gear reltol=1e-4 abstol=1e-15 rshunt=1e12`, except the outsum configuration's own row, which reaches its operating points without the shunts. The 1 TOhm shunts are there so that ngspice reaches the operating point at slow_cold. Every bench on the top runs through benches/seeded.tcl, which first solves the top at zero input in each range at the run's own corner and sample and hands every node voltage to the deck as a starting value (operating points on the short-unit core note). The shunts on the internal nodes of a 102-unit stack draw 30 to 70 pA, about 6.6% of a 0.5 nA copy at typical (OTA load stack note), so the low-current figures carry that simulation error; a DC bench refuses a run that fell back to a transient operating point.

## Repository

| Path | Contents |
|---|---|
| circuit/ | One hand-written subcircuit per block (ota, input, tails, bias, outsum) and the top, muldiv.spice |
| model/ | Real-number SystemVerilog model of the macro and its Icarus testbench |
| benches/ | ngspice benches, the shared fixture, the Tcl measurements (measure.tcl and the post scripts), and the model bench (model.tcl with its block decks in benches/model/) |
| layout/ | Magic Tcl scripts of the five drawn cells and their shared row and stack scripts |
| signoff/ | The locked limits, the project configuration, one configuration per drawn cell and the pending list |
| sweep/ | Device sweep that chose the sizes, the parasitic PNP estimate, the crossings configuration, the mismatch statistics, each cell's share of the feedthrough spread, the supply current by branch, and the long records on the model |
| tests/ | tcltest tests of the measurements, of the model and of the netlist rules, their cases, and the planted faults |
| doc/ | Datasheet and its gnuplot scripts and curves, design review table, design notes and layout pictures |
