* Three identical low-voltage input chains, each copying its input current into a PMOS tail source
.subckt tails in1 in2 in3 tail1 tail2 tail3 vbl pb vdd vss

* Every chain is the input block's regulated sink: a 0.5 nA cascode on vbl
* holds the input at UT*ln 10 and the sink, seven units against the copy's
* eight, runs at 0.875 of saturation. The copy feeds a 12/10 PMOS diode and
* its tail mirror, and a 0.5 nA source on the diode returns the cascode
* current.
* The sink, copy and PMOS mirror are identical in all chains, so the chain
* gain cancels in (T2 - T3)/T1. Chain 2 sees the 100 fF sensor on iin2, so
* its cascode runs at 1 nA with twice the width, which keeps the input at
* the same level and doubles its pole.

* CHAIN 1
XPR1 nd1 pb vdd vdd sg13_lv_pmos w=2u l=8u
XNC1 nd1 vbl in1 vss sg13_lv_nmos w=0.9u l=10u ng=3
XS1A in1 nd1 s1a vss sg13_lv_nmos w=2u l=10u
XS1B s1a nd1 s1b vss sg13_lv_nmos w=2u l=10u
XS1C s1b nd1 s1c vss sg13_lv_nmos w=2u l=10u
XS1D s1c nd1 s1d vss sg13_lv_nmos w=2u l=10u
XS1E s1d nd1 s1e vss sg13_lv_nmos w=2u l=10u
XS1F s1e nd1 s1f vss sg13_lv_nmos w=2u l=10u
XS1G s1f nd1 vss vss sg13_lv_nmos w=2u l=10u
XK1A pd1 nd1 k1a vss sg13_lv_nmos w=2u l=10u
XK1B k1a nd1 k1b vss sg13_lv_nmos w=2u l=10u
XK1C k1b nd1 k1c vss sg13_lv_nmos w=2u l=10u
XK1D k1c nd1 k1d vss sg13_lv_nmos w=2u l=10u
XK1E k1d nd1 k1e vss sg13_lv_nmos w=2u l=10u
XK1F k1e nd1 k1f vss sg13_lv_nmos w=2u l=10u
XK1G k1f nd1 k1g vss sg13_lv_nmos w=2u l=10u
XK1H k1g nd1 vss vss sg13_lv_nmos w=2u l=10u
XCD1 vss nd1 vss vss sg13_lv_pmos w=20u l=10u ng=2
XPC1 pd1 pb vdd vdd sg13_lv_pmos w=2u l=8u
XPD1 pd1 pd1 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
XPT1 tail1 pd1 vdd vdd sg13_lv_pmos w=12u l=10u ng=4

* CHAIN 2
XPR2 nd2 pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
XNC2 nd2 vbl in2 vss sg13_lv_nmos w=1.8u l=10u ng=6
XS2A in2 nd2 s2a vss sg13_lv_nmos w=2u l=10u
XS2B s2a nd2 s2b vss sg13_lv_nmos w=2u l=10u
XS2C s2b nd2 s2c vss sg13_lv_nmos w=2u l=10u
XS2D s2c nd2 s2d vss sg13_lv_nmos w=2u l=10u
XS2E s2d nd2 s2e vss sg13_lv_nmos w=2u l=10u
XS2F s2e nd2 s2f vss sg13_lv_nmos w=2u l=10u
XS2G s2f nd2 vss vss sg13_lv_nmos w=2u l=10u
XK2A pd2 nd2 k2a vss sg13_lv_nmos w=2u l=10u
XK2B k2a nd2 k2b vss sg13_lv_nmos w=2u l=10u
XK2C k2b nd2 k2c vss sg13_lv_nmos w=2u l=10u
XK2D k2c nd2 k2d vss sg13_lv_nmos w=2u l=10u
XK2E k2d nd2 k2e vss sg13_lv_nmos w=2u l=10u
XK2F k2e nd2 k2f vss sg13_lv_nmos w=2u l=10u
XK2G k2f nd2 k2g vss sg13_lv_nmos w=2u l=10u
XK2H k2g nd2 vss vss sg13_lv_nmos w=2u l=10u
XCD2 vss nd2 vss vss sg13_lv_pmos w=10u l=10u
XPC2 pd2 pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
XPD2 pd2 pd2 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
XPT2 tail2 pd2 vdd vdd sg13_lv_pmos w=12u l=10u ng=4

* CHAIN 3
XPR3 nd3 pb vdd vdd sg13_lv_pmos w=2u l=8u
XNC3 nd3 vbl in3 vss sg13_lv_nmos w=0.9u l=10u ng=3
XS3A in3 nd3 s3a vss sg13_lv_nmos w=2u l=10u
XS3B s3a nd3 s3b vss sg13_lv_nmos w=2u l=10u
XS3C s3b nd3 s3c vss sg13_lv_nmos w=2u l=10u
XS3D s3c nd3 s3d vss sg13_lv_nmos w=2u l=10u
XS3E s3d nd3 s3e vss sg13_lv_nmos w=2u l=10u
XS3F s3e nd3 s3f vss sg13_lv_nmos w=2u l=10u
XS3G s3f nd3 vss vss sg13_lv_nmos w=2u l=10u
XK3A pd3 nd3 k3a vss sg13_lv_nmos w=2u l=10u
XK3B k3a nd3 k3b vss sg13_lv_nmos w=2u l=10u
XK3C k3b nd3 k3c vss sg13_lv_nmos w=2u l=10u
XK3D k3c nd3 k3d vss sg13_lv_nmos w=2u l=10u
XK3E k3d nd3 k3e vss sg13_lv_nmos w=2u l=10u
XK3F k3e nd3 k3f vss sg13_lv_nmos w=2u l=10u
XK3G k3f nd3 k3g vss sg13_lv_nmos w=2u l=10u
XK3H k3g nd3 vss vss sg13_lv_nmos w=2u l=10u
XCD3 vss nd3 vss vss sg13_lv_pmos w=20u l=10u ng=2
XPC3 pd3 pb vdd vdd sg13_lv_pmos w=2u l=8u
XPD3 pd3 pd3 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
XPT3 tail3 pd3 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
.ends tails
