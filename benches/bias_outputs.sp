* bias_outputs: output currents of the bias distributor at the 5 nA reference, low range
.param range=0

vdd vdd 0 {vdd}
xdut iref range ib1 ib2 ib3 is isx i0 i0x vcm vbl lo vdd vss bias
vss vss 0 0

* REFERENCE
iref iref 0 5n
rref iref 0 100g
cref iref 0 100f

* RANGE DRIVE
vrange rdrive 0 dc {range*vdd} pwl(0 {range*vdd} 1u {range*vdd})
rrange rdrive range 1k

* OUTPUT LOADS
* Each current output sees the integrator input of the specification.
vib1 ib1 0 0.3
vib2 ib2 0 0.3
vib3 ib3 0 0.3
vis is 0 0.3
visx isx 0 0.3
vi0 i0 0 0.3
vi0x i0x 0 0.3
cib1 ib1 0 200f
cib2 ib2 0 200f
cib3 ib3 0 200f
cis is 0 200f
cisx isx 0 200f
ci0 i0 0 200f
ci0x i0x 0 200f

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
let supply = -i(vdd)
let ground = i(vss)
wrdata bias_outputs.dat ib1 ib2 ib3 is isx i0 i0x supply ground
.endc
.end
