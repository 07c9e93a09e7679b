* divide_wave: I_in1 = 10 nA, I_in2 = 20 nA, divisor a 250 Hz triangle from 40 to 60 nA into ib1_in, high range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=1

vdd vdd 0 {vdd}
iin1 0 iin1 dc 10n
iin2 0 iin2 dc 20n
xdut iin1 iin2 ib1 ib1_out iout iref range vdd 0 muldiv

* DIVISOR
* The triangle holds 40 nA for 1 ms, then runs two periods; the second
* one is measured. The bias output is returned to ground as in divide.
idiv 0 ndiv dc 40n pwl(0 40n 1m 40n 3m 60n 5m 40n 7m 60n 9m 40n)
vdivisor ndiv ib1 0
rsenseb ib1 0 1g
csenseb ib1 0 100f
vspare ib1_out 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload) i(vdivisor)
tran 5u 9m 0 10u
let divisor = i(vdivisor)
let iout = i(vload)
wrdata divide_wave.dat divisor iout
.endc
.end
