* model tails: tail current per input current of the three chains
vdd vdd 0 {vdd}
xdut in1 in2 in3 tail1 tail2 tail3 vbl pb vdd 0 tails
vbl vbl 0 {vbl}
vpb pb 0 {pb}

* CHAIN INPUTS
* Chain 1 takes I_B1 straight from the bias pin and chain 3 takes I_B3.
* Chain 2 sums I_B2 and the input, stepped by the index over minus full
* scale, zero and full scale, through the bench sensor.
iin1 0 in1 {ib1}
iin3 0 in3 {ib3}
vindex index 0 0
bin2 0 in2 i = {ib2} + v(index) * {fs_in}
isignal 0 in2 dc 0 ac 1
rsense in2 0 1g
csense in2 0 100f

* TAILS
* Held where the OTA core puts them; the tail of OTA2 rises with T2.
vtail1 tail1 0 {vt1}
vtail2 tail2 level2 0
bt2 level2 0 v = {vt2_mid} + v(index) * {vt2_half}
vtail3 tail3 0 {vt3}

* OPERATING POINT GUESS
* The top's levels at typical with zero input, for every chain node but
* the stack units.
.nodeset v(in1)={0.060 + 0.016 * range} v(in2)={0.060 + 0.016 * range} v(in3)={0.060 + 0.016 * range}
.nodeset v(xdut.nd1)={0.250 + 0.105 * range} v(xdut.nd2)={0.250 + 0.105 * range} v(xdut.nd3)={0.250 + 0.105 * range}
.nodeset v(xdut.c1)={0.060 + 0.015 * range} v(xdut.c2)={0.060 + 0.015 * range} v(xdut.c3)={0.060 + 0.015 * range}
.nodeset v(xdut.g1)={0.221 + 0.115 * range} v(xdut.g2)={0.220 + 0.115 * range} v(xdut.g3)={0.221 + 0.115 * range}
.nodeset v(xdut.cs1)={0.379 + 0.081 * range} v(xdut.cs2)={0.379 + 0.081 * range} v(xdut.cs3)={0.379 + 0.081 * range}
.nodeset v(xdut.ca1)={0.149 + 0.092 * range} v(xdut.ca2)={0.149 + 0.092 * range} v(xdut.ca3)={0.149 + 0.092 * range}
.nodeset v(xdut.pd1)={vdd - 0.235 - 0.076 * range} v(xdut.pd2)={vdd - 0.235 - 0.077 * range} v(xdut.pd3)={vdd - 0.235 - 0.076 * range}

* iteration limits as in the input deck
.options itl1=400 itl2=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vtail1) i(vtail2) i(vtail3)
op
wrnodev tails_nodes.ic

dc vindex -1 1 1
let tail1 = i(vtail1)
let tail2 = i(vtail2)
let tail3 = i(vtail3)
wrdata tails_dc.dat tail1 tail2 tail3

ac dec 10 1 10meg
let transfer = mag(i(vtail2))
wrdata tails_ac.dat transfer
.endc
.end
