* grid_high: 9 x 9 DC grid of both inputs from -40 to 40 nA, high range
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
* No operating point guess: from zero input the high-range sweeps
* converge at every corner without one, and the guesses of the other
* benches sent the fast_hot sweep to the transient fallback.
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
