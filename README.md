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

Figures from `signoff run signoff/muldiv.toml` on the committed sources, all on schematic transistors: the drawn cells pass their own configurations, but the top benches do not simulate them extracted yet (the pending list says why). Each row gives the worst figure, the corner where it falls and the range over typical (tt, 0.8 V, 27 C), slow_cold (ss, 0.75 V, 0 C) and fast_hot (ff, 0.85 V, 70 C). Rows marked open are listed in signoff/pending.

| Row | Limit | Worst | At | Range over the corners | Status |
|---|---|---|---|---|---|
| product_typical | ≤ 8 % | 5.87 | typical | | met |
| product_corners | ≤ 8 % | 9.69 | fast_hot | 5.49 to 9.69 | open |
| error_low | ≤ 8 % | 42.8 | fast_hot | 3.93 to 42.8 | open |
| error_high | ≤ 8 % | 49.3 | slow_cold | 35.4 to 49.3 | open |
| feedthrough | -15 to 15 % | -10.4 / 12.5 | typical, 30 samples | | met |
| thd | ≤ 2 % | 3.85 | fast_hot | 0.66 to 3.85 | open |
| bandwidth_in1 | ≥ 40 kHz | 23.6 | fast_hot | 23.6 to 29.8 | open |
| bandwidth_in2 | ≥ 40 kHz | 15.5 | fast_hot | 15.5 to 19.0 | open |
| loop_stability | ≥ 60 deg | 78.7 | slow_cold | 78.7 to 83.6 | met |
| ripple_10k | ≤ 64 pA | 52.2 | slow_cold | 23.1 to 52.2 | met |
| ripple_100k | ≤ 64 pA | 83.1 | slow_cold | 69.7 to 83.1 | stretch |
| quiescent_power | ≤ 65 nW | 61.2 | typical | | met |
| model_agreement, divide_model | ≤ 3 %, ≤ 5 % | not run | | | open |
| headroom_saturation | ≥ 4 UT | 0.73 | fast_hot | 0.73 to 3.01 | open |
| headroom_pin_iin1, iin2, ib1_in | ≤ 100 mV | 91.2 | fast_hot | 73.1 to 91.2 | met |
| headroom_dtmos_vsg | ≤ 300 mV | 410 | slow_cold | 292 to 410 | open |
| headroom_nmos_diode | ≥ 4 UT | 0.37 | fast_hot | 0.37 to 3.53 | open |
| headroom_tail | ≥ 4 UT | 3.58 | slow_cold | 3.58 to 8.89 | open |
| headroom_tail_slow_hot | ≥ 4 UT | no operating point in this run; 2.09 in the crossing run | ss, 0.75 V, 70 C | | open |
| divide_transistors | ≤ 5 % | 112 | slow_cold | 109 to 112 | open |
| loop_sign | ≥ 1 | 1 | | | met |
| loop_settling | ≤ 1 mV | 0.22 | slow_cold | | met |
| input_loop_damping | ≤ 10 % | 0.02 | fast_hot | | met |

The drawn cells' own rows, extracted, from `signoff run` of their configurations: bias_ib1 5.06, 5.04 and 5.20 nA (limit 4.75 to 5.25), the ota offset -0.67, -0.02 and -9.96 % (limit ±12 %), and tails_chain_match -0.67, -0.53 and -0.49 % (limit ±2 %), at typical, slow_cold and fast_hot. The feedthrough row gives the lower and upper 3-sigma bounds of 30 fixed-seed samples at typical. A run of 300 samples at slow_cold and the output offset of both ranges are in the slow_cold mismatch note, and the crossings in the crossings note. The range-selected units of the plan were built and tried but are not in the product; their note gives the figures they reached.

## Use

```
make sim     # modulator bench at the typical corner, prints its figures
make test    # measurement and netlist-rule tests, ends on 'N passed, N failed'
make layout  # GDS of every drawn cell from its Magic script, into build/layout/
```

`make signoff` builds the layouts and runs the whole sign-off, `make crossings` and `make mismatch` the records outside CI (the crossings and slow_cold mismatch notes), `make pictures` redraws the layout pictures in doc/layout/, `make bench BENCH=loop CORNER=slow_cold` one bench at one corner, and `make sweep` the device sweep.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Blocks

| Cell | Contents |
|---|---|
| ota | DTMOS PMOS pair, 2/10 in two fingers, each device in its own n-well tied to its gate; NMOS mirror load of eight 4/10 devices in series (W/L = 1/20) |
| input | Regulated low-voltage input on iin1: a 1 nA NMOS cascode on vbl holds the pin, a sink of seven 2/10 units in series takes I_S + I_in1, and a copy of eight units draws the same current out of x; a 1 nA source returns the cascode current to x |
| tails | Three chains built like the input block, each copy feeding a 12/10 PMOS diode whose mirror is the OTA tail source; chain 2 carries iin2 and I_B2 |
| bias | PMOS master of ten 2/8 units on iref, nine of them switched off by range for the x10 high range, with about 12 pF of accumulation PMOS from its gate to vdd; ten-unit outputs for I_B1, I_B2, I_B3, I_S and I_S', eight-unit outputs for I_0 and I_0'; two stacked NMOS self-cascodes for vcm (about 6.8 U_T) and one for the cascode gate vbl |
| outsum | NMOS diode of eight 2/10 devices in series on sum, carrying I_0 + I_sum, and its copy on iout against I_0' |

The bias, ota and tails cells are drawn from the kit's device generators by short Magic Tcl scripts in layout/, one per cell with its own rows, sharing layout/rows.tcl, which places the rows and draws every wire on a fixed pattern of tracks and trunks. I_B2 and I_B3 are a common-centroid pair in bias, the two OTA load stacks share one centroid, and chains 2 and 3 of tails sit in identical rows with their PMOS mirrors interleaved 2 3 3 2. Each drawn cell has its own configuration (signoff/bias.toml, ota.toml, tails.toml), which checks DRC, LVS, extraction and one row on that cell alone, and the ota configuration plants a floating DTMOS well, which LVS catches. The top benches still simulate the schematics, because extraction moves the feedthrough and ripple rows over their limits (the pending list and the layout flow note give the figures).

| Cell | Area | Wiring capacitance | Picture |
|---|---|---|---|
| bias | 20560 um² | 685 fF | doc/layout/bias.png |
| ota | 4131 um² | 152 fF | doc/layout/ota.png |
| tails | 16381 um² | 742 fF | doc/layout/tails.png |

Every NMOS mirror is a series stack of long units, because a 10 um NMOS passes 11 nA per square at V_GS = 0 at fast_hot. The kit's device subcircuits fill in the junction areas and perimeters (checked on one OTA device in an operating-point listing), and the schematics carry the kit's cparasitic on internal nodes as estimated wire load. Every run uses `method=gear reltol=1e-4 abstol=1e-15 rshunt=1e12`. The 1 TOhm shunts and the node guesses in the benches are there so that ngspice reaches the operating point at slow_cold; a DC bench refuses a run that fell back to a transient operating point.

## Repository

| Path | Contents |
|---|---|
| circuit/ | One hand-written subcircuit per block (ota, input, tails, bias, outsum) and the top, muldiv.spice |
| benches/ | ngspice benches, the shared fixture, and the Tcl measurements (measure.tcl and the post scripts) |
| layout/ | Magic Tcl scripts of the drawn cells (bias, ota, tails) and their shared row script |
| signoff/ | The locked limits, the project configuration, one configuration per drawn cell and the pending list |
| sweep/ | Device sweep that chose the sizes, the crossings configuration and the mismatch statistics |
| tests/ | tcltest tests of the measurements and of the netlist rules, and the planted faults |
| doc/ | Design review table, design notes and layout pictures |
