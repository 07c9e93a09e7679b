* model outsum: copy gain and class-A limits of the output summing mirror
vdd vdd 0 {vdd}
xdut sum out 0 outsum

* SUM DRIVE
* The index steps the current into sum through five points: the full-scale
* product of either sign about I_0, balance, the most that OTA2 and OTA3
* can push, and zero, where the diode is off. Below -1 it runs on to a
* quarter past full scale.
vindex index 0 0
bsum 0 sum i = pwl(v(index), -1.25, {i0 - 1.25 * fs_out}, -1, {i0 - fs_out}, 0, {i0}, 1, {i0 + fs_out}, 2, {i0 + sum_max}, 3, 0)
isignal 0 sum dc 0 ac 1

* OUTPUT
* I_0' from the bias cell against the integrator input.
ibias 0 out {i0x}
vload out 0 0.3
cload out 0 200f

* OPERATING POINT
* iteration limits as in the input deck
.options itl1=400 itl2=400
.include $SEED

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vload) v(sum)
op

dc vindex -1 3 1
let iout = i(vload)
let sum = v(sum)
wrdata outsum_dc.dat iout sum

* sum against the current into it, from I_0 - 1.25 FS to past I_0 + FS
dc vindex -1.25 1.25 0.05
let sum = v(sum)
wrdata outsum_curve.dat sum

ac dec 10 1 10meg
let transfer = mag(i(vload))
wrdata outsum_ac.dat transfer
.endc
.end
