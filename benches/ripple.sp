* ripple: 10 mV peak on the rail, both inputs at 3 nA, low range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=0

vdd vdd 0 dc {vdd} ac 10m
iin1 0 iin1 dc 3n
iin2 0 iin2 dc 3n
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload)
ac dec 20 1k 1meg
let magnitude = mag(i(vload))
wrdata ripple.dat magnitude
.endc
.end
