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

Figures from `signoff run signoff/muldiv.toml` on the committed sources. The bias, ota and tails cells are simulated extracted from their layouts (C-only extraction); input and outsum are not drawn yet and are simulated from their schematics. Each row gives the worst figure, the corner where it falls and the range over typical (tt, 0.8 V, 27 C), slow_cold (ss, 0.75 V, 0 C) and fast_hot (ff, 0.85 V, 70 C). Rows marked open are listed in signoff/pending.

| Row | Limit | Worst | At | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| product_typical | ≤ 8 % | 6.42 | typical | 6.42 | | | met |
| product_corners | ≤ 8 % | 9.28 | fast_hot | 6.42 | 5.85 | 9.28 | open |
| error_low | ≤ 8 % | 40.3 | fast_hot | 5.61 | 4.60 | 40.3 | open |
| error_high | ≤ 8 % | 10.5 | slow_cold | 7.36 | 10.5 | not measured | open |
| feedthrough | -15 to 15 % | -13.1 / 13.2 | typical, 30 samples | -13.1 / 13.2 | | | met |
| thd | ≤ 2 % | 4.11 | fast_hot | 0.76 | 0.68 | 4.11 | open |
| bandwidth_in1 | ≥ 40 kHz | 46.1 | fast_hot | 54.2 | 57.9 | 46.1 | met |
| bandwidth_in2 | ≥ 40 kHz | 20.3 | fast_hot | 23.1 | 25.5 | 20.3 | open |
| loop_stability | ≥ 60 deg | 72.6 | slow_cold | 73.7 | 72.6 | 77.6 | met |
| ripple_10k | ≤ 64 pA | 21.4 | slow_cold | 17.6 | 21.4 | 8.9 | met |
| ripple_100k | ≤ 64 pA | 156 | typical | 156 | 155 | 147 | stretch |
| quiescent_power | ≤ 65 nW | 62.0 | typical | 62.0 | | | met |
| model_agreement | ≤ 3 % | 18.0 | fast_hot | 3.23 | 3.70 | 18.0 | open |
| divide_model | ≤ 5 % | 8.98 | fast_hot | 3.39 | 3.58 | 8.98 | stretch |
| headroom_saturation | ≥ 4 UT | 0.73 | fast_hot | 3.29 | 3.56 | 0.73 | open |
| headroom_pin_iin1, iin2, ib1_in | ≤ 100 mV | 91.3 | fast_hot | 79.5 | 73.8 | 91.3 | met |
| headroom_dtmos_vsg | ≤ 300 mV | 400 | slow_cold | 348 | 400 | 282 | open |
| headroom_nmos_diode | ≥ 4 UT | 0.35 | fast_hot | 1.33 | 3.69 | 0.35 | open |
| headroom_tail | ≥ 4 UT | 3.56 | slow_cold | 6.50 | 3.56 | 8.89 | open |
| headroom_tail_slow_hot | ≥ 4 UT | 2.08 | ss, 0.75 V, 70 C | | | | open |
| divide_transistors | ≤ 5 % | 15.5 | fast_hot | 9.65 | 10.3 | 15.5 | open |
| loop_sign | ≥ 1 | 1 | | 1 | 1 | 1 | met |
| loop_settling | ≤ 1 mV | 0.41 | slow_cold | 0.029 | 0.41 | 0.027 | met |
| input_loop_damping | ≤ 10 % | 0.074 | fast_hot | 0.034 | 0.021 | 0.074 | met |

The drain of the input's copy of iin1 is now held at the pin's voltage by a loop of its own, which took error_high from 46.6, 50.0 and 34.6 %, divide_transistors from 113 % and model_agreement from 29.4 and 34.4 % at typical and slow_cold, and met bandwidth_in1 (copy-drain regulation note). The table comes from the sign-off run with the comparator pair drawn as 0.5/16 devices. The netlist rules keep lengths within 10 um, and the committed pair is two 0.5/8 units in series a side, the same W/L. One bench at a time on the committed circuit gave the same figures for grid_high, grid_low, headroom, loop, bandwidth, ripple, model and feedthrough, except grid_high at fast_hot, whose sweep fell back to a transient operating point and gives no figure (copy-drain regulation note). The final CI run's sign-off gives the figures of the committed circuit.

Before that change, extraction moved the figures of that time against the schematic run of the same circuit before the tails layout and the larger bias capacitor (the earlier results): product_typical from 5.87 to 6.47 %, the feedthrough bounds from -10.4 / 12.5 % to -12.0 / 12.5 % (other mismatch draws), loop_stability from 78.7 to 73.4 deg, and ripple_10k from 52.2 to 58.4 pA at slow_cold, after the layout and bias changes in the layout flow note; the schematic alone now gives 41.6 pA there.

The drawn cells' own rows, extracted, from `signoff run` of their configurations: bias_ib1 5.05, 5.04 and 5.18 nA (limit 4.75 to 5.25), the ota offset -0.67, -0.02 and -9.96 % (limit ±12 %), and tails_chain_match -0.67, -0.53 and -0.49 % (limit ±2 %), at typical, slow_cold and fast_hot. The feedthrough row gives the lower and upper 3-sigma bounds of 30 fixed-seed samples at typical. A run of 300 samples at slow_cold and the output offset of both ranges are in the slow_cold mismatch note (schematic), and the crossings in the crossings note (schematic). The range-selected units of the plan were built and tried but are not in the product; their note gives the figures they reached.

The model rows compare the real-number model (model/muldiv.sv), built from block runs at each corner, with the top at the four full-scale points of each range; the model note gives its figures, its three attempts and its long records. The planted fault that routes iin2 into the wrong tail chain moves model_agreement to 188 to 200 % at every corner, but the sign-off counts no catch while the row misses without it, so the fault stands on the pending list. The datasheet (doc/datasheet.md) gives the divide case, the output offset, noise, the run with no reference and the curves; its runs were made on the circuit before the regulated input copy and have not been repeated, as it says.

Supply current by branch at typical with zero inputs, from `tclsh sweep/branches.tcl RUN typical` on a run of `signoff sim signoff/muldiv.toml quiescent --corner typical --schematic` (one operating point of the schematic, 76.3 nA from the rail and the reference, 61.0 nW): bias master 5.00 nA, I_B1 to I_B3 15.06 nA, I_S and I_S' 10.04 nA, I_0 and I_0' 8.03 nA, vcm and vbl generators 1.00 nA, input regulation 2.01 nA, tails regulation 4.01 nA, tails PMOS diodes 15.29 nA and tail sources T1 to T3 15.31 nA. That run predates the regulated input copy, whose PMOS pair adds 0.5 nA to the input regulation; the extracted top now gives 62.0 nW (quiescent_power above).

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

The bias, ota and tails cells are drawn from the kit's device generators by short Magic Tcl scripts in layout/, one per cell with its own rows, sharing layout/rows.tcl, which places the rows and draws every wire on a fixed pattern of tracks and trunks. I_B2 and I_B3 are a common-centroid pair in bias, the two OTA load stacks share one centroid, and chains 2 and 3 of tails sit in identical rows with their PMOS mirrors interleaved 2 3 3 2. Each drawn cell has its own configuration (signoff/bias.toml, ota.toml, tails.toml), which checks DRC, LVS, extraction and one row on that cell alone, and the ota configuration plants a floating DTMOS well, which LVS catches. Every bench on the top simulates these three cells extracted.

| Cell | Area | Wiring capacitance | Picture |
|---|---|---|---|
| bias | 20560 um² | 772 fF | doc/layout/bias.png |
| ota | 12743 um² | 259 fF | doc/layout/ota.png |
| tails | 17578 um² | 724 fF | doc/layout/tails.png |

Every NMOS mirror is a series stack of short units (0.25 to 0.5 um), one geometry for both ranges, typed out by circuit/stack.tcl. At fast_hot a 10 um NMOS passes 11.3 nA per square at V_GS = 0 and a 0.5 um unit 1.7 nA, so the short stacks stay out of triode down to a nanoamp. The kit's device subcircuits fill in the junction areas and perimeters (checked on one OTA device in an operating-point listing), and the schematics carry the kit's cparasitic on internal nodes as estimated wire load. Every run uses `method=gear reltol=1e-4 abstol=1e-15 rshunt=1e12`. The 1 TOhm shunts and the node guesses in the benches are there so that ngspice reaches the operating point at slow_cold. The shunts on the internal nodes of a 102-unit stack draw 30 to 70 pA, about 6.6% of a 0.5 nA copy at typical (OTA load stack note), so the low-current figures carry that simulation error; a DC bench refuses a run that fell back to a transient operating point.

## Repository

| Path | Contents |
|---|---|
| circuit/ | One hand-written subcircuit per block (ota, input, tails, bias, outsum) and the top, muldiv.spice |
| model/ | Real-number SystemVerilog model of the macro and its Icarus testbench |
| benches/ | ngspice benches, the shared fixture, the Tcl measurements (measure.tcl and the post scripts), and the model bench (model.tcl with its block decks in benches/model/) |
| layout/ | Magic Tcl scripts of the drawn cells (bias, ota, tails) and their shared row script |
| signoff/ | The locked limits, the project configuration, one configuration per drawn cell and the pending list |
| sweep/ | Device sweep that chose the sizes, the parasitic PNP estimate, the crossings configuration, the mismatch statistics, each cell's share of the feedthrough spread, the supply current by branch, and the long records on the model |
| tests/ | tcltest tests of the measurements, of the model and of the netlist rules, their cases, and the planted faults |
| doc/ | Datasheet and its gnuplot scripts and curves, design review table, design notes and layout pictures |
