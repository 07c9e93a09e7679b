* loop: OTA1 return ratio broken at x, both ranges, and settling from x = 0 and x = vdd
.include $ROOT/benches/fixture.sp
.param range=0 kick=0 step=0 level=0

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
* As in the nodeset include, for this bench's own net names.
.nodeset v(vcm)=0.2 v(vbl)=0.29 v(x)=0.2 v(xb)=0.2 v(sum)=0.2
.nodeset v(iin1)=0.07 v(iin2)=0.07 v(ib1)=0.07 v(ib3)=0.07 v(iref)=0.5
.nodeset v(tail1)=0.45 v(tail2)=0.45 v(tail3)=0.45
.nodeset v(xinput.nd)=0.2 v(xtails.nd1)=0.2 v(xtails.nd2)=0.2 v(xtails.nd3)=0.2
.nodeset v(xtails.pd1)=0.45 v(xtails.pd2)=0.45 v(xtails.pd3)=0.45
.nodeset v(xota1.n1)=0.2 v(xota2.n1)=0.2 v(xota3.n1)=0.2
.nodeset v(xinput.c)=0.07 v(xinput.g2)=0.25 v(xinput.cs)=0.4 v(xinput.ca)=0.17
.nodeset v(xtails.c1)=0.07 v(xtails.g1)=0.25 v(xtails.cs1)=0.4 v(xtails.ca1)=0.17
.nodeset v(xtails.c2)=0.07 v(xtails.g2)=0.25 v(xtails.cs2)=0.4 v(xtails.ca2)=0.17
.nodeset v(xtails.c3)=0.07 v(xtails.g3)=0.25 v(xtails.cs3)=0.4 v(xtails.ca3)=0.17

* INPUT STEPS
* Both inputs ramp to the grid corner over 0.5 ms from zero, where the
* operating point converges, and small steps into the four low-voltage
* inputs at 3 ms show the damping of their local loops on the sink gates.
* The cascode gate of the input's copy is recorded beside them; no row
* judges it yet.
iramp1 0 iin1 pwl(0 0 0.5m {level})
iramp2 0 iin2 pwl(0 0 0.5m {level})
istep1 0 iin1 pwl(0 0 3m 0 3.001m {step})
istep2 0 iin2 pwl(0 0 3m 0 3.001m {step})
istepb 0 ib1 pwl(0 0 3m 0 3.001m {step})
istep3 0 ib3 pwl(0 0 3m 0 3.001m {step})

lbreak x xb 1e12
cbreak xb inject 1
vinject inject 0 dc 0 ac 1

* START-UP CLAMP
* A 10 uS pull holds x at ground (kick = -1) or at the rail (kick = 1) in the
* operating point, then dies away within about 100 us.
bkick x 0 i = {abs(kick) * 1e-5} * (v(x) - {(kick + 1) * vdd / 2}) * exp(-time / 20u)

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

* SETTLING
foreach range 0 1
  foreach kick 0 -1 1
    alterparam range = $range
    alterparam kick = $kick
    reset
    alter lbreak = 1e-9
    alter cbreak = 1e-18
    tran 1u 2m 0 1u
    let vx = v(x)
    wrdata tran_{$range}_{$kick}.dat vx
  end
end

* INPUT LOOPS
foreach range 0 1
  alterparam range = $range
  alterparam kick = 0
  if $range = 0
    alterparam step = 0.4n
    alterparam level = 4n
  else
    alterparam step = 4n
    alterparam level = 40n
  end
  reset
  alter lbreak = 1e-9
  alter cbreak = 1e-18
  tran 0.2u 4m 0 0.2u
  let gate_in = v(xinput.nd)
  let gate_1 = v(xtails.nd1)
  let gate_2 = v(xtails.nd2)
  let gate_3 = v(xtails.nd3)
  let gate_copy = v(xinput.g2)
  wrdata step_{$range}.dat gate_in gate_1 gate_2 gate_3 gate_copy
end
.endc
.end
