* bandwidth: small sine on each input with the other at 20 nA DC, high range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=1

vdd vdd 0 {vdd}
iin1 0 iin1 dc 0 ac 1n
iin2 0 iin2 dc 20n
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload)
ac dec 20 100 10meg
let magnitude = mag(i(vload))
wrdata in1.dat magnitude

alter iin1 dc=20n
alter iin1 ac=0
alter iin2 dc=0
alter iin2 ac=1n
ac dec 20 100 10meg
let magnitude = mag(i(vload))
wrdata in2.dat magnitude
.endc
.end
