* loop: OTA1 return ratio broken at x, both ranges
.include $ROOT/benches/fixture.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 0
iin2 0 iin2 dc 0

* MACRO WITH OTA1 INPUT BROKEN OUT
* The leaves are wired as in the top, except that OTA1's inverting input
* (gate and well) sits on xb, joined to x through 1 TH at DC.
xbias iref range ib1 iin2 ib3 iin1 x sum iout vcm vbl lo vdd 0 bias
xinput iin1 x vbl iref vdd 0 input
xtails ib1 iin2 ib3 tail1 tail2 tail3 vbl iref vdd 0 tails
xota1 vcm xb tail1 x range lo 0 ota
xota2 x vcm tail2 sum range lo 0 ota
xota3 vcm x tail3 sum range lo 0 ota
xoutsum sum iout 0 outsum

* OPERATING POINT GUESS
* Replaced by the seed of this run, whose names lose the top's instance.
.include $ROOT/benches/nodeset.sp

lbreak x xb 1e12
cbreak xb inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RETURN RATIO
foreach range 0 1
  alterparam range = $range
  reset
  foreach point 0 1 2
    let current = 0
    if $point = 1
      let current = 4n
    end
    if $point = 2
      let current = -4n
    end
    if $range = 1
      let current = current * 10
    end
    alter iin1 dc = $&current
    ac dec 20 1 100meg
    let rr = -v(x) / v(xb)
    let re_rr = real(rr)
    let im_rr = imag(rr)
    wrdata ac_{$range}_{$point}.dat re_rr im_rr
  end
end

.endc
.end
