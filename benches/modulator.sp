* modulator: 3 nA at 50 Hz times 3 nA at 1 kHz, low range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 0 sin(0 3n 50)
iin2 0 iin2 dc 0 sin(0 3n 1000)
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload)
tran 5u 40m 0 10u
let iout = i(vload)
wrdata modulator.dat iout
.endc
.end
