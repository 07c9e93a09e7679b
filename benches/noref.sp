* noref: both inputs at 4 nA with no reference current, low range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
* No operating point guess: the shared guesses describe a biased circuit.
* A ramp of the reference down from 5 nA lost its DC solution near 70 pA
* at slow_cold, so this deck solves the unbiased circuit cold.
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 4n
iin2 0 iin2 dc 4n
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The reference source is off; its 100 GOhm and 100 fF stay on iref.
alter iref dc = 0
op
let iout = i(vload)
let supply = -i(vdd)
let pin1 = v(iin1)
let pin2 = v(iin2)
let master = v(iref)
let common = v(xdut.vcm)
let node_x = v(xdut.x)
let node_sum = v(xdut.sum)
wrdata noref.dat iout supply pin1 pin2 master common node_x node_sum
.endc
.end
