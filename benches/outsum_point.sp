* outsum_point: outsum alone at the currents of both ranges, copy drain on the 0.3 V output
vdd vdd 0 {vdd}
isum 0 sum dc 40n ac 1
xdut sum out 0 outsum
vout out 0 0.3

.control
set num_threads=1

* SUM AGAINST THE COPY DRAIN
* Diode currents of I_0 = 40 nA with I_sum at -32, 0 and +32 nA.
alter isum dc = 8n
op
let level = 1e3 * v(sum)
let room = 1e3 * (0.3 - v(sum))
echo "sum_8_mv = $&level"
echo "drain_over_sum_8_mv = $&room"

alter isum dc = 40n
op
let level = 1e3 * v(sum)
let room = 1e3 * (0.3 - v(sum))
echo "sum_40_mv = $&level"
echo "drain_over_sum_40_mv = $&room"

alter isum dc = 72n
op
let level = 1e3 * v(sum)
let room = 1e3 * (0.3 - v(sum))
echo "sum_72_mv = $&level"
echo "drain_over_sum_72_mv = $&room"

* COPY ERROR
* With the copy drain at 0.3 V and at sum; the difference is the DIBL error.
alter isum dc = 4.5n
alter vout dc = 0.3
op
let copy = -i(vout)
set copy = $&copy
let level = v(sum)
set level = $&level
alter vout dc = $level
op
let matched = -i(vout)
let error = 100 * ($copy / 4.5e-9 - 1)
let dibl = 100 * ($copy - matched) / 4.5e-9
echo "copy_4_pct = $&error"
echo "dibl_4_pct = $&dibl"

alter isum dc = 45n
alter vout dc = 0.3
op
let copy = -i(vout)
set copy = $&copy
let level = v(sum)
set level = $&level
alter vout dc = $level
op
let matched = -i(vout)
let error = 100 * ($copy / 45e-9 - 1)
let dibl = 100 * ($copy - matched) / 45e-9
echo "copy_45_pct = $&error"
echo "dibl_45_pct = $&dibl"

alter isum dc = 90n
alter vout dc = 0.3
op
let copy = -i(vout)
set copy = $&copy
let level = v(sum)
set level = $&level
alter vout dc = $level
op
let matched = -i(vout)
let error = 100 * ($copy / 90e-9 - 1)
let dibl = 100 * ($copy - matched) / 90e-9
echo "copy_90_pct = $&error"
echo "dibl_90_pct = $&dibl"

* POLE
* Copy over input current with the diode at 32 nA.
alter vout dc = 0.3
alter isum dc = 32n
op
ac dec 40 100 10meg
let gain = db(-i(vout))
meas ac pole_hz when gain = -3.0103 fall=1
let pole = pole_hz / 1e3
echo "pole_32_khz = $&pole"
.endc
.end
