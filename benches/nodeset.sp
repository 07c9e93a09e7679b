* OPERATING POINT GUESS
* Without these the nanoamp loops often defeat gmin and source stepping,
* and ngspice falls back to a transient operating point that leaves the
* bias unsettled. They are starting values only, from the schematic's
* operating point at typical with zero input in each range (the high range
* reached by sweeping the range pin up from the low range). Nodes near the
* rail follow vdd; each deck sets range.
.nodeset v(xdut.vcm)={0.296 + 0.050 * range} v(xdut.vbl)={0.234 + 0.095 * range} v(xdut.x)={0.297 + 0.048 * range}
.nodeset v(xdut.sum)={0.233 + 0.093 * range} v(iin1)={0.060 + 0.016 * range} v(iin2)={0.059 + 0.016 * range}
.nodeset v(ib1)={0.060 + 0.016 * range} v(xdut.ib3)={0.060 + 0.016 * range} v(iref)={vdd - 0.211 - 0.074 * range}
.nodeset v(xdut.tail1)={vdd - 0.299 + 0.048 * range} v(xdut.tail2)={vdd - 0.299 + 0.049 * range} v(xdut.tail3)={vdd - 0.299 + 0.048 * range}
.nodeset v(xdut.xota1.n1)={0.216 + 0.087 * range} v(xdut.xota2.n1)={0.214 + 0.089 * range} v(xdut.xota3.n1)={0.216 + 0.087 * range}
.nodeset v(xdut.xota1.sl)={0.501 - 0.325 * range} v(xdut.xota2.sl)={0.501 - 0.326 * range} v(xdut.xota3.sl)={0.501 - 0.326 * range}
.nodeset v(xdut.xota1.sh)={0.247 + 0.301 * range} v(xdut.xota2.sh)={0.247 + 0.301 * range} v(xdut.xota3.sh)={0.247 + 0.301 * range}
.nodeset v(xdut.xinput.nd)={0.250 + 0.105 * range} v(xdut.xinput.c)={0.060 + 0.015 * range} v(xdut.xinput.g2)={0.225 + 0.113 * range}
.nodeset v(xdut.xinput.cs)={0.379 + 0.081 * range} v(xdut.xinput.ca)={0.149 + 0.092 * range} v(xdut.xtails.nd1)={0.250 + 0.105 * range}
.nodeset v(xdut.xtails.nd2)={0.250 + 0.105 * range} v(xdut.xtails.nd3)={0.250 + 0.105 * range} v(xdut.xtails.c1)={0.060 + 0.015 * range}
.nodeset v(xdut.xtails.c2)={0.060 + 0.015 * range} v(xdut.xtails.c3)={0.060 + 0.015 * range} v(xdut.xtails.g1)={0.221 + 0.115 * range}
.nodeset v(xdut.xtails.g2)={0.220 + 0.115 * range} v(xdut.xtails.g3)={0.221 + 0.115 * range} v(xdut.xtails.cs1)={0.379 + 0.081 * range}
.nodeset v(xdut.xtails.cs2)={0.379 + 0.081 * range} v(xdut.xtails.cs3)={0.379 + 0.081 * range} v(xdut.xtails.ca1)={0.149 + 0.092 * range}
.nodeset v(xdut.xtails.ca2)={0.149 + 0.092 * range} v(xdut.xtails.ca3)={0.149 + 0.092 * range} v(xdut.xtails.pd1)={vdd - 0.235 - 0.076 * range}
.nodeset v(xdut.xtails.pd2)={vdd - 0.235 - 0.077 * range} v(xdut.xtails.pd3)={vdd - 0.235 - 0.076 * range} v(xdut.xbias.x1)={0.127 - 0.001 * range}
.nodeset v(xdut.xbias.x2)={0.246 - 0.001 * range} v(xdut.xbias.ng1)={0.287 + 0.002 * range} v(xdut.xbias.ng2)={0.422 + 0.001 * range}
.nodeset v(xdut.xbias.ng3)={0.488 + 0.059 * range} v(xdut.xbias.hs)={vdd} v(xdut.xbias.nsw)={vdd - 0.210 + 0.210 * range}
.nodeset v(xdut.lo)={vdd * (1 - range)}
