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

  * GRID CORNERS
  * Point 2 puts the negative corner on iin1 and the positive one on iin2.
  * Each point is the end of a sweep from zero input, where the operating
  * point converges; an operating point taken at a corner from scratch fell
  * back to a transient in the high range at typical.
  foreach point 0 1 2 3
    let corner = 4n + 36n * $range
    let level1 = (2 * ($point - 2 * floor($point / 2)) - 1) * corner
    let level2 = (2 * floor($point / 2) - 1) * corner
    let step1 = level1 / 2
    let step2 = level2 / 2
    dc iin1 0 $&level1 $&step1 iin2 0 $&level2 $&step2

    * PINS AND SHARED NODES
    let supply = v(vdd)
    let pin1 = v(iin1)
    let pin2 = v(iin2)
    let pinb = v(ib1)
    let pin3 = v(xdut.ib3)
    let x = v(xdut.x)
    let vcm = v(xdut.vcm)
    let sum = v(xdut.sum)

    * OTAS
    * Both pairs' sources and drains, so the post can take the selected one.
    let tail1 = v(xdut.tail1)
    let tail2 = v(xdut.tail2)
    let tail3 = v(xdut.tail3)
    let load1 = v(xdut.xota1.n1)
    let load2 = v(xdut.xota2.n1)
    let load3 = v(xdut.xota3.n1)
    let sl1 = v(xdut.xota1.sl)
    let sl2 = v(xdut.xota2.sl)
    let sl3 = v(xdut.xota3.sl)
    let sh1 = v(xdut.xota1.sh)
    let sh2 = v(xdut.xota2.sh)
    let sh3 = v(xdut.xota3.sh)
    let dla1 = v(xdut.xota1.dl1)
    let dla2 = v(xdut.xota2.dl1)
    let dla3 = v(xdut.xota3.dl1)
    let dlb1 = v(xdut.xota1.dl2)
    let dlb2 = v(xdut.xota2.dl2)
    let dlb3 = v(xdut.xota3.dl2)
    let dha1 = v(xdut.xota1.dh1)
    let dha2 = v(xdut.xota2.dh1)
    let dha3 = v(xdut.xota3.dh1)
    let dhb1 = v(xdut.xota1.dh2)
    let dhb2 = v(xdut.xota2.dh2)
    let dhb3 = v(xdut.xota3.dh2)

    * CHAINS AND INPUT
    let diode1 = v(xdut.xtails.pd1)
    let diode2 = v(xdut.xtails.pd2)
    let diode3 = v(xdut.xtails.pd3)
    let copy1 = v(xdut.xtails.c1)
    let copy2 = v(xdut.xtails.c2)
    let copy3 = v(xdut.xtails.c3)
    let gate0 = v(xdut.xinput.nd)
    let gate1 = v(xdut.xtails.nd1)
    let gate2 = v(xdut.xtails.nd2)
    let gate3 = v(xdut.xtails.nd3)

    wrdata headroom_{$range}_{$point}.dat supply pin1 pin2 pinb pin3 x vcm sum tail1 tail2 tail3 load1 load2 load3 sl1 sl2 sl3 sh1 sh2 sh3 dla1 dla2 dla3 dlb1 dlb2 dlb3 dha1 dha2 dha3 dhb1 dhb2 dhb3 diode1 diode2 diode3 copy1 copy2 copy3 gate0 gate1 gate2 gate3
  end
end
.endc
.end
