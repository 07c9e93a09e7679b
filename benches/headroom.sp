* headroom: operating point at the grid corners, both ranges
.include $ROOT/circuit/muldiv.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/nodeset.sp
.param range=0

vdd vdd 0 {vdd}
iin1 0 iin1 dc 0
iin2 0 iin2 dc 0
xdut iin1 iin2 ib1 ib1 iout iref range vdd 0 muldiv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach range 0 1
  alterparam range = $range
  reset
  setplot const
  let corner = 4n
  if $range = 1
    let corner = 40n
  end
  let corner_supply = vector(4)
  let corner_pin1 = vector(4)
  let corner_pin2 = vector(4)
  let corner_pinb = vector(4)
  let corner_pin3 = vector(4)
  let corner_x = vector(4)
  let corner_vcm = vector(4)
  let corner_sum = vector(4)
  let corner_tail1 = vector(4)
  let corner_tail2 = vector(4)
  let corner_tail3 = vector(4)
  let corner_load1 = vector(4)
  let corner_load2 = vector(4)
  let corner_load3 = vector(4)
  let corner_diode1 = vector(4)
  let corner_diode2 = vector(4)
  let corner_diode3 = vector(4)
  let corner_gate0 = vector(4)
  let corner_gate1 = vector(4)
  let corner_gate2 = vector(4)
  let corner_gate3 = vector(4)

  * GRID CORNERS
  let point = 0
  while const.point < 4
    setplot const
    let level1 = (2 * (const.point - 2 * floor(const.point / 2)) - 1) * const.corner
    let level2 = (2 * floor(const.point / 2) - 1) * const.corner
    alter iin1 dc = $&level1
    alter iin2 dc = $&level2
    op
    let const.corner_supply[const.point] = v(vdd)
    let const.corner_pin1[const.point] = v(iin1)
    let const.corner_pin2[const.point] = v(iin2)
    let const.corner_pinb[const.point] = v(ib1)
    let const.corner_pin3[const.point] = v(xdut.ib3)
    let const.corner_x[const.point] = v(xdut.x)
    let const.corner_vcm[const.point] = v(xdut.vcm)
    let const.corner_sum[const.point] = v(xdut.sum)
    let const.corner_tail1[const.point] = v(xdut.tail1)
    let const.corner_tail2[const.point] = v(xdut.tail2)
    let const.corner_tail3[const.point] = v(xdut.tail3)
    let const.corner_load1[const.point] = v(xdut.xota1.n1)
    let const.corner_load2[const.point] = v(xdut.xota2.n1)
    let const.corner_load3[const.point] = v(xdut.xota3.n1)
    let const.corner_diode1[const.point] = v(xdut.xtails.pd1)
    let const.corner_diode2[const.point] = v(xdut.xtails.pd2)
    let const.corner_diode3[const.point] = v(xdut.xtails.pd3)
    let const.corner_gate0[const.point] = v(xdut.xinput.nd)
    let const.corner_gate1[const.point] = v(xdut.xtails.nd1)
    let const.corner_gate2[const.point] = v(xdut.xtails.nd2)
    let const.corner_gate3[const.point] = v(xdut.xtails.nd3)
    let const.point = const.point + 1
  end

  setplot new
  let index = vector(4)
  let supply = const.corner_supply
  let pin1 = const.corner_pin1
  let pin2 = const.corner_pin2
  let pinb = const.corner_pinb
  let pin3 = const.corner_pin3
  let x = const.corner_x
  let vcm = const.corner_vcm
  let sum = const.corner_sum
  let tail1 = const.corner_tail1
  let tail2 = const.corner_tail2
  let tail3 = const.corner_tail3
  let load1 = const.corner_load1
  let load2 = const.corner_load2
  let load3 = const.corner_load3
  let diode1 = const.corner_diode1
  let diode2 = const.corner_diode2
  let diode3 = const.corner_diode3
  let gate0 = const.corner_gate0
  let gate1 = const.corner_gate1
  let gate2 = const.corner_gate2
  let gate3 = const.corner_gate3
  setscale index
  wrdata headroom_{$range}.dat supply pin1 pin2 pinb pin3 x vcm sum tail1 tail2 tail3 load1 load2 load3 diode1 diode2 diode3 gate0 gate1 gate2 gate3
end
.endc
.end
