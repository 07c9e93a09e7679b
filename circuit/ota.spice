* DTMOS OTA: I(out) = T*tanh((v(inp) - v(inn))/2nUT), flowing out of out
.subckt ota inp inn tail out hi lo vss

* DTMOS PAIR
* Each device sits in its own n-well, tied to its gate. 2/10 puts V_SG near
* 3.3 UT at 0.5 nA at fast_hot, where OTA1's diode-connected device needs it.
XP1 n1 inp tail inp sg13_lv_pmos w=2u l=10u ng=2
XP2 out inn tail inn sg13_lv_pmos w=2u l=10u ng=2

* NMOS MIRROR LOAD
* Eight 4/10 devices in series give W/L = 1/20 and 320 um2 of gate. At 1/80
* the load reached moderate inversion at 8 nA, and the diode, 90 mV above
* the sum node, lost 2.5% of its copy; 1/10 pushes the low-current diode
* level under 3 UT at typical.
XN1A n1 n1 n1a vss sg13_lv_nmos w=4u l=10u
XN1B n1a n1 n1b vss sg13_lv_nmos w=4u l=10u
XN1C n1b n1 n1c vss sg13_lv_nmos w=4u l=10u
XN1D n1c n1 n1d vss sg13_lv_nmos w=4u l=10u
XN1E n1d n1 n1e vss sg13_lv_nmos w=4u l=10u
XN1F n1e n1 n1f vss sg13_lv_nmos w=4u l=10u
XN1G n1f n1 n1g vss sg13_lv_nmos w=4u l=10u
XN1H n1g n1 vss vss sg13_lv_nmos w=4u l=10u

XN2A out n1 n2a vss sg13_lv_nmos w=4u l=10u
XN2B n2a n1 n2b vss sg13_lv_nmos w=4u l=10u
XN2C n2b n1 n2c vss sg13_lv_nmos w=4u l=10u
XN2D n2c n1 n2d vss sg13_lv_nmos w=4u l=10u
XN2E n2d n1 n2e vss sg13_lv_nmos w=4u l=10u
XN2F n2e n1 n2f vss sg13_lv_nmos w=4u l=10u
XN2G n2f n1 n2g vss sg13_lv_nmos w=4u l=10u
XN2H n2g n1 vss vss sg13_lv_nmos w=4u l=10u
.ends ota
