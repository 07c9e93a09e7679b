* OPERATING POINT GUESS
* Without these the nanoamp loops often defeat gmin and source stepping,
* and ngspice falls back to a transient operating point that leaves the
* bias unsettled. They are starting values only.
.nodeset v(xdut.vcm)=0.2 v(xdut.vbl)=0.17 v(xdut.x)=0.2 v(xdut.sum)=0.2
.nodeset v(iin1)=0.07 v(iin2)=0.07 v(ib1)=0.07 v(xdut.ib3)=0.07 v(iref)=0.5
.nodeset v(xdut.tail1)=0.45 v(xdut.tail2)=0.45 v(xdut.tail3)=0.45
.nodeset v(xdut.xinput.nd)=0.2 v(xdut.xtails.nd1)=0.2 v(xdut.xtails.nd2)=0.2 v(xdut.xtails.nd3)=0.2
.nodeset v(xdut.xtails.pd1)=0.45 v(xdut.xtails.pd2)=0.45 v(xdut.xtails.pd3)=0.45
.nodeset v(xdut.xota1.n1)=0.2 v(xdut.xota2.n1)=0.2 v(xdut.xota3.n1)=0.2
