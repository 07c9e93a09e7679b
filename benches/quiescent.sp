* quiescent: idle rail current with zero inputs, low range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 0
iin2 0 iin2 dc 0
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd)
tran 10u 4m 0 20u
let supply = -i(vdd)
wrdata quiescent.dat supply
.endc
.end
