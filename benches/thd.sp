* thd: I_in1 = 3 nA DC and I_in2 = 3 nA peak at 100 Hz, low range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 3n
iin2 0 iin2 dc 0 sin(0 3n 100)
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload)
tran 10u 30m 0 20u
let iout = i(vload)
wrdata thd.dat iout
.endc
.end
