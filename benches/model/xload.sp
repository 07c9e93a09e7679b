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
* Swept from balance one way in each run. A sweep that started 0.15 V
* above vcm left the starved load branches at points where Newton, gmin
* and source stepping all failed.
vx x 0 {x_from}
.csparam x_from={x_from}
.csparam x_to={x_to}
.csparam x_by={x_by}

* OPERATING POINT
* Without a guess on the load diodes a sweep from 0.15 V above vcm left a
* singular matrix in OTA3's load. Under abstol = 1e-14 A the sweep below
* vcm lost a point where OTA1 starves, at typical and slow_cold, and the
* transient fallback left the next 50 points 50 pA high. At 100 fA every
* point follows from the one before, and the points that converged under
* both agree within 10 fA.
.options abstol=1e-13 itl1=400 itl2=400
.include $SEED

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vx)
dc vx $&x_from $&x_to $&x_by
let returned = i(vx)
wrdata xload.dat returned
.endc
.end
