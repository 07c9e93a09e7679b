* loop_steps: small steps into the four low-voltage inputs at the (4, 4) and (40, 40) nA grid corners
.include $ROOT/benches/fixture.sp
.param range=0 step=0 level=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc {level}
iin2 0 iin2 dc {level}

* MACRO
* The leaves are wired as in the top, with chain 3's input ib3 brought out
* for its step.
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

* INPUT STEPS
* Both inputs sit at the grid corner from the operating point, and small
* steps into the four low-voltage inputs at 0.5 ms show the damping of their
* local loops on the sink gates. The cascode gate of the input's copy is
* recorded beside them; no row judges it yet.
istep1 0 iin1 pwl(0 0 0.5m 0 0.501m {step})
istep2 0 iin2 pwl(0 0 0.5m 0 0.501m {step})
istepb 0 ib1 pwl(0 0 0.5m 0 0.501m {step})
istep3 0 ib3 pwl(0 0 0.5m 0 0.501m {step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* INPUT LOOPS
foreach range 0 1
  alterparam range = $range
  if $range = 0
    alterparam step = 0.4n
    alterparam level = 4n
  else
    alterparam step = 4n
    alterparam level = 40n
  end
  reset
  tran 0.2u 1.5m 0 0.2u
  let gate_in = v(xinput.nd)
  let gate_1 = v(xtails.nd1)
  let gate_2 = v(xtails.nd2)
  let gate_3 = v(xtails.nd3)
  let gate_copy = v(xinput.g2)
  wrdata step_{$range}.dat gate_in gate_1 gate_2 gate_3 gate_copy
end
.endc
.end
