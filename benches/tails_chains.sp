* tails_chains: tail currents and operating points of the three input chains, 5 nA into every input in the low range and 50 nA in the high range
.include $ROOT/circuit/bias.spice

vdd vdd 0 {vdd}
xdut in1 in2 in3 tail1 tail2 tail3 vbl iref vdd 0 tails

* BIAS
* The bias cell sets vbl and the master gate, on its schematic.
xbias iref range ib1 ib2 ib3 is isx i0 i0x vcm vbl lo vdd 0 bias
iref iref 0 5n
rref iref 0 100g
cref iref 0 100f
vrange range 0 0
vib1 ib1 0 0.3
vib2 ib2 0 0.3
vib3 ib3 0 0.3
vis is 0 0.3
visx isx 0 0.3
vi0 i0 0 0.3
vi0x i0x 0 0.3

* OPERATING POINT GUESS
.nodeset v(vbl)=0.29 v(iref)=0.5 v(in1)=0.055 v(in2)=0.055 v(in3)=0.055
.nodeset v(xdut.nd1)=0.25 v(xdut.nd2)=0.25 v(xdut.nd3)=0.25
.nodeset v(xdut.c1)=0.055 v(xdut.c2)=0.055 v(xdut.c3)=0.055
.nodeset v(xdut.g1)=0.22 v(xdut.g2)=0.22 v(xdut.g3)=0.22
.nodeset v(xdut.pd1)=0.56 v(xdut.pd2)=0.56 v(xdut.pd3)=0.56

* INPUTS
iin1 0 in1 5n
iin2 0 in2 5n
iin3 0 in3 5n
rsense1 in1 0 1g
rsense2 in2 0 1g
rsense3 in3 0 1g
csense1 in1 0 100f
csense2 in2 0 100f
csense3 in3 0 100f

* TAIL LOADS
vtail1 tail1 0 0.45
vtail2 tail2 0 0.45
vtail3 tail3 0 0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail1 = i(vtail1)
let tail2 = i(vtail2)
let tail3 = i(vtail3)
wrdata tails_chains.dat tail1 tail2 tail3

* Operating point of each range. The least drain-source voltage is taken
* over every chain's input cascode, copy cascode, and the two PMOS sources
* on nd and pd.
set high = 0
foreach range low high
  if $high
    alter vrange dc = $&v(vdd)
    alter iin1 dc = 50n
    alter iin2 dc = 50n
    alter iin3 dc = 50n
    op
  end
  let pin = 0
  let offset = 0
  let least = 1
  foreach k 1 2 3
    let pin = pin + (v(in{$k}) - pin + abs(v(in{$k}) - pin)) / 2
    let skew = abs(v(xdut.c{$k}) - v(in{$k}))
    let offset = offset + (skew - offset + abs(skew - offset)) / 2
    foreach span v(xdut.nd{$k})-v(in{$k}) v(xdut.pd{$k})-v(xdut.c{$k}) v(vdd)-v(xdut.nd{$k}) v(vdd)-v(xdut.pd{$k})
      let room = $span
      let least = least - (least - room + abs(least - room)) / 2
    end
  end
  let pin = 1000 * pin
  let offset = 1000 * offset
  let least = 1000 * least
  let gate = 1000 * v(xdut.nd2)
  let ratio = 100 * (i(vtail3) / i(vtail2) - 1)
  echo "{$range}_pin_max_mv = $&pin"
  echo "{$range}_copy_drain_offset_mv = $&offset"
  echo "{$range}_least_vds_mv = $&least"
  echo "{$range}_sink_gate_mv = $&gate"
  echo "{$range}_tail3_tail2_pct = $&ratio"
  set high = 1
end
.endc
.end
