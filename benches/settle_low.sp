* settle_low: node x pulled to ground and to the rail and released, low range
.include $ROOT/benches/fixture.sp
.param range=0 kick=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 0
iin2 0 iin2 dc 0

* MACRO
* The leaves are wired as in the top, so that the pull reaches x.
xbias iref range ib1 iin2 ib3 iin1 x sum iout vcm vbl lo vdd 0 bias
xinput iin1 x vbl iref vdd 0 input
xtails ib1 iin2 ib3 tail1 tail2 tail3 vbl iref vdd 0 tails
xota1 vcm x tail1 x range lo 0 ota
xota2 x vcm tail2 sum range lo 0 ota
xota3 vcm x tail3 sum range lo 0 ota
xoutsum sum iout 0 outsum

* OPERATING POINT GUESS
* Replaced by the seed of this run, whose names lose the top's instance.
.include $ROOT/benches/nodeset.sp

* PULL
* A 10 uS pull takes x to ground (kick = -1) or to the rail (kick = 1) over
* the first 200 us and then dies away within about 100 us. Held from the
* operating point instead, the clamp sent that operating point to the
* transient fallback at slow_cold.
bkick x 0 i = {abs(kick) * 1e-5} * (v(x) - {(kick + 1) * vdd / 2}) * (time < 200u ? min(time / 10u, 1) : exp(-(time - 200u) / 20u))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RELEASE FROM EACH RAIL
* Steps up to 10 us. At 1 us a high-range run took 31 minutes at typical,
* and the longer steps moved its residual by 5 uV.
foreach kick -1 1
  alterparam kick = $kick
  reset
  tran 10u 2m
  let vx = v(x)
  wrdata tran_{$kick}.dat vx
end

.endc
.end
