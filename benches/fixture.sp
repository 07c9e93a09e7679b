* SENSORS
rsense1 iin1 0 1g
csense1 iin1 0 100f
rsense2 iin2 0 1g
csense2 iin2 0 100f

* REFERENCE
iref iref 0 5n
rref iref 0 100g
cref iref 0 100f

* RANGE DRIVE
vrange rdrive 0 dc {range*vdd} pwl(0 {range*vdd} 1u {range*vdd})
rrange rdrive range 1k

* INTEGRATOR INPUT
vload iout 0 0.3
cload iout 0 200f
