* ota_transfer: output current of one OTA at zero differential input, 5 nA and 50 nA tails

vdd vdd 0 {vdd}
xdut inp inn tail out hi lo vss ota
vss vss 0 0

* RANGE
.param range=0
vhi hi 0 {range*vdd}
vlo lo 0 {(1 - range)*vdd}

* TAIL
* A PMOS mirror of 2/8 units, as in the bias outputs, so the tail node has a
* real output conductance and capacitance.
iref ref 0 {5n + 45n*range}
xref ref ref vdd vdd sg13_lv_pmos w=2u l=8u
xtail source ref vdd vdd sg13_lv_pmos w=2u l=8u
vtail source tail 0

* INPUTS AND OUTPUT
* Near the common-mode level and the low-voltage input levels of the top,
* 0.1 V higher in the high range, where vcm is.
vinp inp 0 {0.2 + 0.1*range}
vinn inn 0 {0.2 + 0.1*range}
vout out 0 {0.2 + 0.1*range}

* The schematic's operating point at typical fell back to a transient with
* the sign-off's 1 fA current tolerance, and converges with 10 fA, a
* thousandth of a percent of the figure.
.options abstol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail = i(vtail)
let out = i(vout)
let diode = v(xdut.n1)
wrdata ota_transfer.dat tail out diode

alterparam range = 1
reset
op
let tail = i(vtail)
let out = i(vout)
let diode = v(xdut.n1)
wrdata ota_transfer_high.dat tail out diode
.endc
.end
