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

Figures from `signoff run signoff/muldiv.toml`, all on schematic transistors, taken before the bias cell was drawn. The corners are typical (tt, 0.8 V, 27 C), slow_cold (ss, 0.75 V, 0 C) and fast_hot (ff, 0.85 V, 70 C). Rows marked open are listed in signoff/pending with their reasons.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| product_typical | ≤ 8 % | 5.88 | n/a | n/a | met |
| product_corners | ≤ 8 % | 5.88 | 5.51 | 9.7 | open |
| error_low | ≤ 8 % | 5.1 | 3.93 | 42.8 | open |
| error_high | ≤ 8 % | 46 | 49.4 | 35.4 | open |
| feedthrough | -15 to 15 % | -10.4 / 12.5 | n/a | n/a | met |
| thd | ≤ 2 % | 0.735 | 0.656 | 3.85 | open |
| bandwidth_in1 | ≥ 40 kHz | 27.1 | 29.9 | 23.6 | open |
| bandwidth_in2 | ≥ 40 kHz | 17.3 | 19 | 15.5 | open |
| loop_stability | ≥ 60 deg | 80 | 78.7 | 83.7 | met |
| ripple_10k | ≤ 64 pA | 48.3 | 52.4 | 23.2 | met |
| ripple_100k | ≤ 64 pA | 77.9 | 83.3 | 69.8 | stretch |
| quiescent_power | ≤ 65 nW | 61.2 | n/a | n/a | met |
| model_agreement | ≤ 3 % | not run | not run | not run | open |
| divide_model | ≤ 5 % | not run | not run | not run | stretch |
| headroom_saturation | ≥ 4 UT | 2.62 | 3.01 | 0.732 | open |
| headroom_pin_iin1 | ≤ 100 mV | 79.4 | 73.8 | 91.2 | met |
| headroom_pin_iin2 | ≤ 100 mV | 79.4 | 73.7 | 91.1 | met |
| headroom_pin_ib1_in | ≤ 100 mV | 78.6 | 73.1 | 90 | met |
| headroom_dtmos_vsg | ≤ 300 mV | 358 | 410 | 292 | open |
| headroom_nmos_diode | ≥ 4 UT | 1.25 | 3.53 | 0.373 | open |
| loop_sign | ≥ 1 | 1 | 1 | 1 | met |
| loop_settling | ≤ 1 mV | 0.00058 | 0.000755 | 0.00265 | met |
| input_loop_damping | ≤ 10 % | 0.00882 | 0.0155 | 0.00272 | met |

The feedthrough row gives the lower and upper 3-sigma bounds of 30 fixed-seed mismatch samples at typical, where the specification holds it; a run of 300 samples at slow_cold outside CI gave -13.4% and 12.1% from the 275 samples that reached an operating point. The model rows wait for the real-number model. The headroom and loop rows below the specification's are the project's own checks of saturation, pin levels, the DTMOS source-to-gate voltage, the NMOS diode levels, the DC sign of OTA1's return ratio, its settling from x = 0 and x = vdd, and the step overshoot of the four low-voltage input loops.

## Use

```
make sim     # modulator bench at the typical corner, prints its figures
make test    # measurement and netlist-rule tests, ends on 'N passed, N failed'
make layout  # GDS of every drawn cell from its Magic script, into build/layout/
```

`make signoff` builds the layouts and runs the whole sign-off, `make pictures` redraws the layout pictures in doc/layout/, `make bench BENCH=loop CORNER=slow_cold` one bench at one corner, and `make sweep` the device sweep.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Blocks

| Cell | Contents |
|---|---|
| ota | DTMOS PMOS pair, 2/10 in two fingers, each device in its own n-well tied to its gate; NMOS mirror load of eight 4/10 devices in series (W/L = 1/20) |
| input | Regulated low-voltage input on iin1: a 1 nA NMOS cascode on vbl holds the pin, a sink of seven 2/10 units in series takes I_S + I_in1, and a copy of eight units draws the same current out of x; a 1 nA source returns the cascode current to x |
| tails | Three chains built like the input block, each copy feeding a 12/10 PMOS diode whose mirror is the OTA tail source; chain 2 carries iin2 and I_B2 |
| bias | PMOS master of ten 2/8 units on iref, nine of them switched off by range for the x10 high range, with about 12 pF of accumulation PMOS from its gate to vdd; ten-unit outputs for I_B1, I_B2, I_B3, I_S and I_S', eight-unit outputs for I_0 and I_0'; two stacked NMOS self-cascodes for vcm (about 6.8 U_T) and one for the cascode gate vbl |
| outsum | NMOS diode of eight 2/10 devices in series on sum, carrying I_0 + I_sum, and its copy on iout against I_0' |

The bias cell is drawn from the kit's device generators, with I_B2 and I_B3 as a common-centroid pair, and every top testbench simulates it extracted. Its own configuration checks DRC, LVS and I_B1 at the 5 nA reference, and the note Layout flow describes the script.

Every NMOS mirror is a series stack of long units, because a 10 um NMOS passes 11 nA per square at V_GS = 0 at fast_hot. The kit's device subcircuits fill in the junction areas and perimeters (checked on one OTA device in an operating-point listing), and the schematics carry the kit's cparasitic on internal nodes as estimated wire load. Every run uses `method=gear reltol=1e-4 abstol=1e-15 rshunt=1e12`. The 1 TOhm shunts and the node guesses in the benches are there so that ngspice reaches the operating point at slow_cold; a DC bench refuses a run that fell back to a transient operating point.

## Repository

| Path | Contents |
|---|---|
| circuit/ | One hand-written subcircuit per block (ota, input, tails, bias, outsum) and the top, muldiv.spice |
| benches/ | ngspice benches, the shared fixture, and the Tcl measurements (measure.tcl and the post scripts) |
| layout/ | Magic Tcl scripts of the drawn cells (bias), built from the kit's device generators |
| signoff/ | The locked limits, the project configuration, one configuration per drawn cell and the pending list |
| sweep/ | Device sweep that chose the sizes |
| tests/ | tcltest tests of the measurements and of the netlist rules, and the planted faults |
| doc/ | Design review table, design notes and layout pictures |
