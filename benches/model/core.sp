* model core: transfer of the three OTAs with ideal tails, OTA1 fed back on x
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vhi hi 0 {range * vdd}
vlo lo 0 {vdd - range * vdd}
xota1 vcm x tail1 x hi lo 0 ota
xota2 x vcm tail2 sum hi lo 0 ota
xota3 vcm x tail3 sum hi lo 0 ota

* CORNER WALK
* Each index is the walk times its side, so one sweep of the walk takes
* both inputs from balance to a corner together. A sweep that stepped
* I_in1 across twice full scale at once lost the operating point at
* slow_cold in the high range.
vwalk walk 0 1
vside1 side1 0 0
vside2 side2 0 0
bindex1 index1 0 v = v(walk) * v(side1)
bindex2 index2 0 v = v(walk) * v(side2)

* TAILS
* The second index steps T2 from its value at minus full scale of I_in2
* to its value at full scale.
it1 vdd tail1 {t1}
bt2 vdd tail2 i = {t2_mid} + v(index2) * {t2_half}
it3 vdd tail3 {t3}
isignal2 0 tail2 dc 0 ac 0

* X DRIVE
* The net current that the input block and I_S' draw out of x, stepped by
* the first index from minus to plus full scale of I_in1.
bx x 0 i = {ix_mid} + v(index1) * {ix_half}
isignal1 x 0 dc 0 ac 0

* SUM
* Held where the outsum diode puts it for the current that the core
* delivers at each corner, which moves the drains of the OTA2 and OTA3
* outputs by tens of millivolts.
vsum sum sumlevel 0
bsum sumlevel 0 v = {vsum_mid} + v(index1) * {vsum_1} + v(index2) * {vsum_2} + v(index1) * v(index2) * {vsum_12}

* OPERATING POINT
* With ideal sources on the tails and on x, fresh operating points away
* from balance failed under abstol = 1e-15 A, and at 1e-14 A the second
* high-range pass at fast_hot fell back to a transient. At 100 fA every
* run converges, which is still a ten-thousandth of the smallest current
* the model uses, and the corner currents of the first high-range pass at
* fast_hot moved by 24 fA at most from 10 fA. The iteration limits are
* those of the input deck.
.options abstol=1e-13 itl1=400 itl2=400
.include $SEED

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsum) v(x) v(tail1) v(tail2) v(tail3)
op
let tail1 = v(tail1)
let tail2 = v(tail2)
let tail3 = v(tail3)
let x = v(x)
wrdata core_op.dat tail1 tail2 tail3 x

* CORNERS
* (-, -), (+, -), (-, +), (+, +) of I_in1 and I_in2
alter vside1 dc=-1
alter vside2 dc=-1
dc vwalk 0 1 0.1
let sum = i(vsum)
let x = v(x)
let tail2 = v(tail2)
wrdata core_walk_1.dat sum x tail2
alter vside1 dc=1
dc vwalk 0 1 0.1
let sum = i(vsum)
let x = v(x)
let tail2 = v(tail2)
wrdata core_walk_2.dat sum x tail2
alter vside1 dc=-1
alter vside2 dc=1
dc vwalk 0 1 0.1
let sum = i(vsum)
let x = v(x)
let tail2 = v(tail2)
wrdata core_walk_3.dat sum x tail2
alter vside1 dc=1
dc vwalk 0 1 0.1
let sum = i(vsum)
let x = v(x)
let tail2 = v(tail2)
wrdata core_walk_4.dat sum x tail2

* iin1 path: small signal on x with I_in2 at half scale
alter vside1 dc=0
alter vside2 dc=0.5
alter isignal1 ac=1
ac dec 10 1 10meg
let transfer = mag(i(vsum))
wrdata core_in1_ac.dat transfer

* iin2 path: small signal on T2 with I_in1 at half scale
alter vside2 dc=0
alter vside1 dc=0.5
alter isignal1 ac=0
alter isignal2 ac=1
ac dec 10 1 10meg
let transfer = mag(i(vsum))
wrdata core_in2_ac.dat transfer
.endc
.end
