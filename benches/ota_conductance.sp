* ota_conductance: output conductance of one OTA wired as OTA1, and the current one wired as OTA2 pushes into vcm

.param range=0 vcm_low=0.296 vcm_high=0.349
.param low={vcm_low} high={vcm_high}
.param unit={5n + 45n*range} vcm={low + (high - low)*range}

vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {range*vdd}
vlo lo 0 {(1 - range)*vdd}

* OTA1
* inn is held at the balance point, where inn = out returns no current, and
* out alone is driven.
itail1 vdd tail1 {unit}
vinp1 inp1 0 {vcm}
vinn1 inn1 0 {vcm}
vout1 out1 0 dc {vcm} ac 1
xdut inp1 inn1 tail1 out1 hi lo vss ota

* OTA2
* x drives the pair's x device, and vcm and sum are held. The current into
* vcm comes from the gate and well of the vcm device, whose source follows x.
itail2 vdd tail2 {unit}
vvcm vcm 0 {vcm}
vx x 0 dc {vcm} ac 1
vsum sum 0 {vcm - 0.06}
xdut2 x vcm tail2 sum hi lo vss ota

.options abstol=1e-14

.control
set num_threads=1
foreach range 0 1
  alterparam range = $range
  reset

  * Balance point
  op
  let level = v(inp1)
  let start = i(vout1)
  set level = $&level
  set start = $&start
  alter vinn1 dc = $level + 1m
  alter vout1 dc = $level + 1m
  op
  let slope = (i(vout1) - $start)/1m
  let balance = $level - $start/slope
  set balance = $&balance
  alter vinn1 dc = $balance
  alter vout1 dc = $balance
  op

  * Conductances at 10 mHz, with the two common sources per volt on x
  ac lin 1 0.01 0.01
  let gout = -1e12 * real(i(vout1))
  let into_vcm = 1e12 * real(i(vvcm))
  let sl = real(v(xdut2.sl))
  let sh = real(v(xdut2.sh))
  if $range = 0
    echo "gout_low_ps = $&gout"
    echo "into_vcm_low_ps = $&into_vcm"
    echo "selected_source_low = $&sl"
    echo "deselected_source_low = $&sh"
  else
    echo "gout_high_ps = $&gout"
    echo "into_vcm_high_ps = $&into_vcm"
    echo "selected_source_high = $&sh"
    echo "deselected_source_high = $&sl"
  end
  alter vinn1 dc = $level
  alter vout1 dc = $level
end
.endc
.end
