* vcm_level: common-mode level and supply current of the bias distributor in each range
vdd vdd 0 {vdd}
xdut iref range ib1 ib2 ib3 is isx i0 i0x vcm vbl lo vdd 0 bias

* REFERENCE
iref iref 0 5n
rref iref 0 100g
cref iref 0 100f

* RANGE DRIVE
vrange rdrive 0 0
rrange rdrive range 1k

* LOADS
* Current outputs at the levels of the pins and nodes they feed in the top;
* vcm carries the gates of six DTMOS pairs.
vib1 ib1 0 0.07
vib2 ib2 0 0.07
vib3 ib3 0 0.07
vis is 0 0.07
visx isx 0 0.3
vi0 i0 0 0.3
vi0x i0x 0 0.3
cvcm vcm 0 1p

.control
set num_threads=1
op
let level = 1e3 * v(vcm)
let supply = -1e9 * i(vdd)
let lvcm = 1e3 * v(xdut.ng3)
echo "vcm_low_mv = $&level"
echo "supply_low_na = $&supply"
let rail = v(vdd)
alter vrange dc = $&rail
op
let level = 1e3 * v(vcm)
let supply = -1e9 * i(vdd)
echo "vcm_high_mv = $&level"
echo "supply_high_na = $&supply"
.endc
.end
