* model core: transfer of the three OTAs with ideal tails, OTA1 fed back on x
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vhi hi 0 {range * vdd}
vlo lo 0 {vdd - range * vdd}
xota1 vcm x tail1 x hi lo 0 ota
xota2 x vcm tail2 sum hi lo 0 ota
xota3 vcm x tail3 sum hi lo 0 ota

* TAILS
* The second index steps T2 from its value at minus full scale of I_in2
* to its value at full scale.
vindex2 index2 0 0
it1 vdd tail1 {t1}
bt2 vdd tail2 i = {t2_mid} + v(index2) * {t2_half}
it3 vdd tail3 {t3}
isignal2 0 tail2 dc 0 ac 0

* X DRIVE
* The net current that the input block and I_S' draw out of x, stepped by
* the first index from minus to plus full scale of I_in1.
vindex1 index1 0 0
bx x 0 i = {ix_mid} + v(index1) * {ix_half}
isignal1 x 0 dc 0 ac 0

* SUM
* Held where the outsum diode puts it for the product of each sign, which
* moves the drains of the OTA2 and OTA3 outputs by tens of millivolts.
vsum sum sumlevel 0
bsum sumlevel 0 v = {vsum_mid} + v(index1) * v(index2) * {vsum_half}

* OPERATING POINT
* With ideal sources on the tails and on x, fresh operating points away
* from balance failed under abstol = 1e-15 A. At 10 fA they converge, which
* is still 1e-5 of the smallest current the model uses.
.options abstol=1e-14
.nodeset v(tail1)={tail1_guess} v(tail2)={tail2_guess} v(tail3)={tail3_guess} v(x)={x_guess}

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

dc vindex1 -1 1 2 vindex2 -1 1 2
let sum = i(vsum)
let x = v(x)
let tail2 = v(tail2)
wrdata core_dc.dat sum x tail2

* iin1 path: small signal on x with I_in2 at half scale
alter vindex2 dc=0.5
alter isignal1 ac=1
ac dec 10 1 10meg
let transfer = mag(i(vsum))
wrdata core_in1_ac.dat transfer

* iin2 path: small signal on T2 with I_in1 at half scale
alter vindex2 dc=0
alter vindex1 dc=0.5
alter isignal1 ac=0
alter isignal2 ac=1
ac dec 10 1 10meg
let transfer = mag(i(vsum))
wrdata core_in2_ac.dat transfer
.endc
.end
