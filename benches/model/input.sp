* model input: copy gain of the iin1 input from its pin into x
vdd vdd 0 {vdd}
xdut pin x vbl pb vdd 0 input
vbl vbl 0 {vbl}
vpb pb 0 {pb}

* PIN DRIVE
* I_S from the bias cell plus the input, stepped by the index over minus
* full scale, zero and full scale, through the bench sensor.
vindex index 0 0
bpin 0 pin i = {is} + v(index) * {fs_in}
isignal 0 pin dc 0 ac 1
rsense pin 0 1g
csense pin 0 100f

* X
* Held where OTA1 puts it, which moves by about 2nUT*artanh(0.8) either
* way at full scale.
vx x xlevel 0
bx xlevel 0 v = {vx_mid} + v(index) * {vx_half}

.nodeset v(xdut.nd)={0.2 + 0.07 * range} v(pin)={0.07 + 0.02 * range}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vx) v(pin)
dc vindex -1 1 1
let copy = -i(vx)
let pin = v(pin)
wrdata input_dc.dat copy pin

ac dec 10 1 10meg
let transfer = mag(i(vx))
wrdata input_ac.dat transfer
.endc
.end
