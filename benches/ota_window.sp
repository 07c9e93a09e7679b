* ota_window: vcm window of one OTA at the worst grid cases, both ranges

.param range=0 side=1
.param unit={5n + 45n*range}

vdd vdd 0 {vdd}
vhi hi 0 {range*vdd}
vlo lo 0 {(1 - range)*vdd}
vvcm vcm 0 0.3
but ut 0 v = 8.617e-5*(temper + 273.15)

* OTA1 SETS X
* The input block draws 0.8 of T1 out of x or into it, so x sits at the
* artanh of the grid edge from vcm. The draw fades within 50 mV of either
* rail, as the input's own devices do, so that x cannot run away where the
* tail has lost its room and the sweep still converges.
iref1 pd1 0 {unit}
XPD1 pd1 pd1 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
XPT1 tail1 pd1 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
xota1 vcm x tail1 x hi lo 0 ota
bin1 x 0 i = {0.8*side*unit} * tanh(v(x)/0.02) * tanh((v(vdd) - v(x))/0.02)

* OTA2 AT THE LARGEST TAIL
* T2 = I_B2 + I_in2 at +full scale, with sum held at the level of x.
iref2 pd2 0 {1.8*unit}
XPD2 pd2 pd2 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
XPT2 tail2 pd2 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
xota2 x vcm tail2 sum hi lo 0 ota
esum sum 0 x 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 0 1
  foreach side 1 -1
    alterparam range = $range
    alterparam side = $side
    reset
    dc vvcm 0.16 0.46 0.01
    let four = 4 * v(ut)
    if $range = 0
      let s1 = v(xota1.sl)
      let d1 = v(xota1.dl1)
      let s2 = v(xota2.sl)
      let d2 = v(xota2.dl1)
    else
      let s1 = v(xota1.sh)
      let d1 = v(xota1.dh1)
      let s2 = v(xota2.sh)
      let d2 = v(xota2.dh1)
    end

    * margins in volts, positive where met
    let pair = s2 - d2 - four
    let pair1 = s1 - d1 - four
    let tail = v(vdd) - v(tail2) - four
    let tail1 = v(vdd) - v(tail1) - four
    let vsg = 0.3 - max(max(s2 - v(x), s2 - v(vcm)), max(s1 - v(x), s1 - v(vcm)))
    let lower = min(pair, pair1)
    let upper = min(min(tail, tail1), vsg)
    let common = v(vcm)

    * window edges, from the points where every margin is met
    let met = (lower ge 0) * (upper ge 0)
    let low = vecmin(common + (1 - met) * 10) * 1000
    let high = vecmax(common - (1 - met) * 10) * 1000
    let bound_tail = vecmin(common + (min(tail, tail1) ge 0) * 10) * 1000
    let bound_vsg = vecmin(common + (vsg ge 0) * 10) * 1000
    if $side = 1
      set case = plus
    else
      set case = minus
    end
    echo "window_low_{$range}_{$case}_mv = $&low"
    echo "window_high_{$range}_{$case}_mv = $&high"
    echo "tail_limit_{$range}_{$case}_mv = $&bound_tail"
    echo "vsg_limit_{$range}_{$case}_mv = $&bound_vsg"
    wrdata margins_{$range}_{$case}.dat common pair pair1 tail tail1 vsg
  end
end
.endc
.end
