* divide: I_in1 = 10 nA, I_in2 = 20 nA, divisor of 40, 50 and 60 nA into ib1_in, high range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=1

vdd vdd 0 {vdd}
iin1 0 iin1 dc 10n
iin2 0 iin2 dc 20n
xdut iin1 iin2 ib1 ib1_out iout iref range vdd 0 muldiv

* DIVISOR
* A bench sensor like the other two drives ib1_in; the bias output is
* returned to ground.
idiv 0 ib1 dc 50n
rsenseb ib1 0 1g
csenseb ib1 0 100f
vspare ib1_out 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload)
dc idiv 40n 60n 10n
let iout = i(vload)
wrdata divide.dat iout
.endc
.end
