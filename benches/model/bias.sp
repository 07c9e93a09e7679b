* model bias: output currents, common-mode level and gate voltages of the bias cell
vdd vdd 0 {vdd}
xdut iref range ib1 ib2 ib3 is isx i0 i0x vcm vbl lo vdd 0 bias

* REFERENCE
iref iref 0 5n
rref iref 0 100g
cref iref 0 100f

* RANGE DRIVE
vrange rdrive 0 dc {range*vdd} pwl(0 {range*vdd} 1u {range*vdd})
rrange rdrive range 1k

* OUTPUT LEVELS
* The input pins sit 60 to 90 mV above ground in the top, x and sum near
* vcm, iout at 0.3 V. The outputs are long PMOS devices, so a guess of the
* pin level within 20 mV moves them by far less than the model resolves.
vib1 ib1 0 {0.07 + 0.02 * range}
vib2 ib2 0 {0.07 + 0.02 * range}
vib3 ib3 0 {0.07 + 0.02 * range}
vis is 0 {0.07 + 0.02 * range}
visx isx xlevel 0
ex xlevel 0 vcm 0 1
vi0 i0 sumlevel 0
esum sumlevel 0 vcm 0 1
vi0x i0x 0 0.3

* OPERATING POINT
.include $SEED

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ib1 = i(vib1)
let ib2 = i(vib2)
let ib3 = i(vib3)
let is = i(vis)
let isx = i(visx)
let i0 = i(vi0)
let i0x = i(vi0x)
let vcm = v(vcm)
let vbl = v(vbl)
let pb = v(iref)
wrdata bias.dat ib1 ib2 ib3 is isx i0 i0x vcm vbl pb
.endc
.end
