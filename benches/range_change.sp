* range_change: both inputs at 3 nA, range pin low to high and back with 1 us edges
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 3n
iin2 0 iin2 dc 3n
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STATIC RUNS
* Each range through the range parameter, so that the starting values of
* the operating point follow it.
op
let current = i(vload)
set low_static = $&current
let current = v(vdd)
set rail = $&current
alterparam range = 1
reset
op
let current = i(vload)
set high_static = $&current

* RANGE STEPS
* High from 2 to 4 ms, with the fixture's 1 us edges through 1 kOhm. A 20 us
* step stopped the transient at the falling edge at slow_cold.
alterparam range = 0
reset
alter @vrange[pwl] = [ 0 0 2m 0 2.001m $rail 4m $rail 4.001m 0 ]
save i(vload) v(range)
tran 2u 6m 0 2u
let iout = i(vload)
let low_static = $low_static
let high_static = $high_static
wrdata range_change.dat iout
wrdata range_change_static.dat low_static high_static
.endc
.end
