* grid_high: 9 x 9 DC grid of both inputs from -40 to 40 nA, high range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
* The shared operating point guess. Before the input's copy drain was
* regulated, the high-range sweeps converged from zero input without it,
* and the guesses sent the fast_hot sweep to the transient fallback; with
* the regulated copy the extracted top at fast_hot needs them.
.include $ROOT/benches/nodeset.sp
.param range=1

vdd vdd 0 {vdd}
iin1 0 iin1 dc 0
iin2 0 iin2 dc 0
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* QUADRANTS
* Each sweep starts at zero input, where the operating point converges,
* and follows the solution outward; a sweep that starts at a grid corner
* can settle on ngspice's transient fallback at slow_cold.
dc iin1 0 40n 10n iin2 0 40n 10n
let iout = i(vload)
wrdata grid_pp.dat iout

dc iin1 0 40n 10n iin2 0 -40n -10n
let iout = i(vload)
wrdata grid_pn.dat iout

dc iin1 0 -40n -10n iin2 0 40n 10n
let iout = i(vload)
wrdata grid_np.dat iout

dc iin1 0 -40n -10n iin2 0 -40n -10n
let iout = i(vload)
wrdata grid_nn.dat iout
.endc
.end
