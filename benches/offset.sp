* offset: output with both inputs at zero, low and high range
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
op
let low = 1e12 * i(vload)
echo "low_pa = $&low"
alterparam range = 1
reset
op
let high = 1e12 * i(vload)
echo "high_pa = $&high"
.endc
.end
