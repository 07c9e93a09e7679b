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

* OPERATING POINT
* iteration limits as in the input deck
.options itl1=400 itl2=400
.include $SEED

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vtail1) i(vtail2) i(vtail3)
op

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
