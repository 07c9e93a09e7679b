* seed: the top at zero input, whose settled node voltages start a bench's operating points
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 0
iin2 0 iin2 dc 0
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv
.end
