* model input: copy gain of the iin1 input from its pin into x
vdd vdd 0 {vdd}
xdut pin x vbl pb vdd 0 input
vbl vbl 0 {vbl}
vpb pb 0 {pb}

* PIN DRIVE
* I_S from the bias cell plus the input, stepped by the index from minus
* to plus full scale, through the bench sensor.
vindex index 0 0
bpin 0 pin i = {is} + v(index) * {fs_in}
isignal 0 pin dc 0 ac 1
rsense pin 0 1g
csense pin 0 100f

* X
* Swept from near ground to above vcm, so that the copy's own curve can be
* crossed with the current that the OTA core returns into x.
vx x 0 {vcm}
.csparam x_start={x_start}
.csparam x_stop={x_stop}
.csparam x_step={x_step}

* OPERATING POINT
* As in the core: 1e-15 A ends the swept operating points in NaN.
.options abstol=1e-14
.nodeset v(xdut.nd)={0.2 + 0.07 * range} v(pin)={0.07 + 0.02 * range}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vx)
dc vx $&x_start $&x_stop $&x_step vindex -1 1 2
let copy = -i(vx)
wrdata input_dc.dat copy

ac dec 10 1 10meg
let transfer = mag(i(vx))
wrdata input_ac.dat transfer
.endc
.end
