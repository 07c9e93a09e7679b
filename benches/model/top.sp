* model top: the whole macro at the four full-scale points of one range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

* INPUTS
iin1 0 iin1 dc 0
iin2 0 iin2 dc 0
.csparam fs_in={fs_in}
.csparam half_in={fs_in / 2}

* OPERATING POINT
* iteration limits as in the input deck
.options itl1=400 itl2=400
.include $SEED

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload) v(xdut.x)

* QUADRANTS
* Each sweep starts at zero input, where the operating point converges,
* and walks out to its corner in half-scale steps of iin1.
let minus = -fs_in
let minus_half = -half_in
dc iin1 0 $&fs_in $&half_in iin2 0 $&fs_in $&fs_in
let iout = i(vload)
let x = v(xdut.x)
wrdata top_pp.dat iout x
dc iin1 0 $&fs_in $&half_in iin2 0 $&minus $&minus
let iout = i(vload)
let x = v(xdut.x)
wrdata top_pn.dat iout x
dc iin1 0 $&minus $&minus_half iin2 0 $&fs_in $&fs_in
let iout = i(vload)
let x = v(xdut.x)
wrdata top_np.dat iout x
dc iin1 0 $&minus $&minus_half iin2 0 $&minus $&minus
let iout = i(vload)
let x = v(xdut.x)
wrdata top_nn.dat iout x
.endc
.end
