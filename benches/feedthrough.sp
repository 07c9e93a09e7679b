* feedthrough: I_in2 = 0 and I_in1 = 4 nA, low range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 4n
iin2 0 iin2 dc 0
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
op
let ft = 100 * i(vload) / 3.2n
echo "ft_pct = $&ft"
.endc
.end
