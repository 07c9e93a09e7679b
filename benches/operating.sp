* operating: zero-input operating point, supply current by branch and input offset at x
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

* SUPPLY
* Drawn cells lose their device names once they run extracted, so the
* currents of each branch come from the cells' own testbenches.
let supply = -1e9 * i(vdd)
echo "supply_na = $&supply"

* OFFSET
let offset = 1e3 * (v(xdut.x) - v(xdut.vcm))
echo "x_offset_mv = $&offset"
let output = 1e12 * i(vload)
echo "iout_pa = $&output"
.endc
.end
