* tails_match: copy-to-sink ratio of every chain and chain-3 to chain-2 tail ratio, 5 nA into every input, low range
.include $ROOT/circuit/bias.spice

vdd vdd 0 {vdd}
xdut in1 in2 in3 tail1 tail2 tail3 vbl iref vdd 0 tails

* BIAS
xbias iref range ib1 ib2 ib3 is isx i0 i0x vcm vbl lo vdd 0 bias
iref iref 0 5n
rref iref 0 100g
cref iref 0 100f
vrange range 0 0
vib1 ib1 0 0.3
vib2 ib2 0 0.3
vib3 ib3 0 0.3
vis is 0 0.3
visx isx 0 0.3
vi0 i0 0 0.3
vi0x i0x 0 0.3

* OPERATING POINT GUESS
.nodeset v(vbl)=0.29 v(iref)=0.5 v(in1)=0.055 v(in2)=0.055 v(in3)=0.055
.nodeset v(xdut.nd1)=0.25 v(xdut.nd2)=0.25 v(xdut.nd3)=0.25
.nodeset v(xdut.c1)=0.055 v(xdut.c2)=0.055 v(xdut.c3)=0.055
.nodeset v(xdut.g1)=0.22 v(xdut.g2)=0.22 v(xdut.g3)=0.22
.nodeset v(xdut.pd1)=0.56 v(xdut.pd2)=0.56 v(xdut.pd3)=0.56

* INPUTS
iin1 0 in1 5n
iin2 0 in2 5n
iin3 0 in3 5n
rsense1 in1 0 1g
rsense2 in2 0 1g
rsense3 in3 0 1g
csense1 in1 0 100f
csense2 in2 0 100f
csense3 in3 0 100f

* TAIL LOADS
vtail1 tail1 0 0.45
vtail2 tail2 0 0.45
vtail3 tail3 0 0.45

.control
set num_threads=1
op
* The top unit of each stack carries the whole stack current.
let copy1 = 100 * (@n.xdut.xk1_1.nsg13_lv_nmos[ids] / @n.xdut.xs1_1.nsg13_lv_nmos[ids] - 1)
let copy2 = 100 * (@n.xdut.xk2_1.nsg13_lv_nmos[ids] / @n.xdut.xs2_1.nsg13_lv_nmos[ids] - 1)
let copy3 = 100 * (@n.xdut.xk3_1.nsg13_lv_nmos[ids] / @n.xdut.xs3_1.nsg13_lv_nmos[ids] - 1)
let tails = 100 * (i(vtail3) / i(vtail2) - 1)
echo "copy_sink_1_pct = $&copy1"
echo "copy_sink_2_pct = $&copy2"
echo "copy_sink_3_pct = $&copy3"
echo "tail3_tail2_pct = $&tails"
.endc
.end
