* OPERATING POINT GUESS
* Without these the nanoamp loops often defeat gmin and source stepping,
* and ngspice falls back to a transient operating point that leaves the
* bias unsettled. They are starting values only. The low-range values came
* first; the high range moves vcm, x, the pins and the sink gates up, and
* the PMOS gates and tails with the rail (each deck sets range).
.nodeset v(xdut.vcm)={0.2 + 0.1 * range} v(xdut.vbl)={0.29 + 0.11 * range}
.nodeset v(xdut.x)={0.2 + 0.07 * range} v(xdut.sum)=0.2
.nodeset v(iin1)={0.07 + 0.02 * range} v(iin2)={0.07 + 0.02 * range}
.nodeset v(ib1)={0.07 + 0.02 * range} v(xdut.ib3)={0.07 + 0.02 * range}
.nodeset v(iref)={0.5 + range * (vdd - 0.75)}
.nodeset v(xdut.tail1)={0.45 + range * (vdd - 0.8)} v(xdut.tail2)={0.45 + range * (vdd - 0.8)} v(xdut.tail3)={0.45 + range * (vdd - 0.8)}
.nodeset v(xdut.xinput.nd)={0.25 + 0.1 * range} v(xdut.xtails.nd1)={0.25 + 0.1 * range}
.nodeset v(xdut.xtails.nd2)={0.25 + 0.1 * range} v(xdut.xtails.nd3)={0.25 + 0.1 * range}
.nodeset v(xdut.xtails.pd1)={0.45 + range * (vdd - 0.7)} v(xdut.xtails.pd2)={0.45 + range * (vdd - 0.7)} v(xdut.xtails.pd3)={0.45 + range * (vdd - 0.7)}
.nodeset v(xdut.xota1.n1)={0.2 - 0.05 * range} v(xdut.xota2.n1)={0.2 - 0.05 * range} v(xdut.xota3.n1)={0.2 - 0.05 * range}
* The master switch node's hold sits at the rail in both ranges and carries
* no current, so the operating point needs its level.
.nodeset v(xdut.xbias.hs)={vdd}
* Every copy drain sits at its pin, and its cascode gate one V_GS above.
.nodeset v(xdut.xinput.c)={0.07 + 0.02 * range} v(xdut.xinput.g2)={0.22 + 0.15 * range}
.nodeset v(xdut.xinput.cs)={0.4 + 0.07 * range} v(xdut.xinput.ca)={0.17 + 0.08 * range}
.nodeset v(xdut.xtails.c1)={0.07 + 0.02 * range} v(xdut.xtails.g1)={0.22 + 0.15 * range}
.nodeset v(xdut.xtails.cs1)={0.4 + 0.07 * range} v(xdut.xtails.ca1)={0.17 + 0.08 * range}
.nodeset v(xdut.xtails.c2)={0.07 + 0.02 * range} v(xdut.xtails.g2)={0.22 + 0.15 * range}
.nodeset v(xdut.xtails.cs2)={0.4 + 0.07 * range} v(xdut.xtails.ca2)={0.17 + 0.08 * range}
.nodeset v(xdut.xtails.c3)={0.07 + 0.02 * range} v(xdut.xtails.g3)={0.22 + 0.15 * range}
.nodeset v(xdut.xtails.cs3)={0.4 + 0.07 * range} v(xdut.xtails.ca3)={0.17 + 0.08 * range}
* The vcm generator's switched stack lost the operating point at slow_cold
* without guesses at its inner nodes.
.nodeset v(xdut.xbias.x1)=0.12 v(xdut.xbias.x2)=0.24 v(xdut.xbias.ng1)=0.45
.nodeset v(xdut.xbias.ng2)=0.55 v(xdut.xbias.ng3)=0.6
