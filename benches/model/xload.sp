* model xload: current that the OTA core returns into x against the voltage of x
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vhi hi 0 {range * vdd}
vlo lo 0 {vdd - range * vdd}
xota1 vcm x tail1 x hi lo 0 ota
xota2 x vcm tail2 sum hi lo 0 ota
xota3 vcm x tail3 sum hi lo 0 ota

* TAILS AND SUM
* The chain currents at zero input, and sum at the outsum diode level.
it1 vdd tail1 {t1}
it2 vdd tail2 {t2}
it3 vdd tail3 {t3}
vsum sum 0 {vsum}

* X
vx x 0 {vcm}
.csparam x_start={x_start}
.csparam x_stop={x_stop}
.csparam x_step={x_step}

* OPERATING POINT
.options abstol=1e-14
.nodeset v(tail1)={tail1_guess} v(tail2)={tail2_guess} v(tail3)={tail3_guess}
* The load diodes as in the top's guesses: without them the first point,
* 0.15 V above vcm, left a singular matrix in OTA3's load at typical.
.nodeset v(xota1.n1)={0.2 - 0.05 * range} v(xota2.n1)={0.2 - 0.05 * range} v(xota3.n1)={0.2 - 0.05 * range}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vx)
dc vx $&x_start $&x_stop $&x_step
let returned = i(vx)
wrdata xload.dat returned
.endc
.end
