* model input: copy gain of the iin1 input from its pin into x
vdd vdd 0 {vdd}
xdut pin x vbl pb vdd 0 input
vbl vbl 0 {vbl}
vpb pb 0 {pb}

* PIN DRIVE
* I_S from the bias cell plus the input at side times full scale, through
* the bench sensor.
bpin 0 pin i = {is + side * fs_in}
isignal 0 pin dc 0 ac 1
rsense pin 0 1g
csense pin 0 100f

* X
* Swept from balance to near ground or to above vcm, so that the copy's
* own curve can be crossed with the current that the OTA core returns into
* x. Every sweep is a run of its own: a second sweep in one run starts
* from the end of the first, and at slow_cold that lost the operating
* point at its first point.
vx x 0 {x_from}
.csparam x_from={x_from}
.csparam x_to={x_to}
.csparam x_by={x_by}

* OPERATING POINT
* As in the core: 1e-15 A ends the swept operating points in NaN, and with
* the input extracted the high-range sweep at fast_hot lost its point at
* x = 0.41 V under 1e-14 A. Up to 400 Newton iterations a point, because
* the 100-unit stacks can take more than the default 50 in weak inversion,
* and the gmin and source stepping that follow failed at the full-scale
* point at slow_cold.
.options abstol=1e-13 itl1=400 itl2=400
.include $SEED

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vx)
op

ac dec 10 1 10meg
let transfer = mag(i(vx))
wrdata input_ac.dat transfer

dc vx $&x_from $&x_to $&x_by
let copy = -i(vx)
wrdata input_dc.dat copy
.endc
.end
