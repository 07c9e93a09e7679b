* loop: OTA1 return ratio by double injection at its output, both ranges
.include $ROOT/benches/fixture.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 0
iin2 0 iin2 dc 0

* MACRO WITH A PROBE AT OTA1'S OUTPUT
* The leaves are wired as in the top, except that OTA1's output reaches x
* through the probe. Every loop through x passes the probe, the one that x
* closes through OTA2, OTA3 and vcm included, whose gain exceeds one when
* OTA1's inverting input alone is broken (OTA output conductance note).
xbias iref range ib1 iin2 ib3 iin1 x sum iout vcm vbl lo vdd 0 bias
xinput iin1 x vbl iref vdd 0 input
xtails ib1 iin2 ib3 tail1 tail2 tail3 vbl iref vdd 0 tails
xota1 vcm x tail1 xo range lo 0 ota
xota2 x vcm tail2 sum range lo 0 ota
xota3 vcm x tail3 sum range lo 0 ota
xoutsum sum iout 0 outsum

* OPERATING POINT GUESS
* Replaced by the seed of this run, whose names lose the top's instance.
.include $ROOT/benches/nodeset.sp

* PROBE
vz xo x dc 0 ac 0
iz 0 x dc 0 ac 0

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
    alter @vz[acmag] = 1
    alter @iz[acmag] = 0
    ac dec 20 1 100meg
    let tv = -v(xo) / v(x)
    let re_tv = real(tv)
    let im_tv = imag(tv)
    wrdata tv_{$range}_{$point}.dat re_tv im_tv
    alter @vz[acmag] = 0
    alter @iz[acmag] = 1
    ac dec 20 1 100meg
    let ti = -i(vz) / (i(vz) + 1)
    let re_ti = real(ti)
    let im_ti = imag(ti)
    wrdata ti_{$range}_{$point}.dat re_ti im_ti
  end
end

.endc
.end
