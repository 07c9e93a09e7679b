* Low-voltage current input for iin1: pin current I_S + I_in1 copied out of x
.subckt input pin x vbl pb vdd vss

* REGULATION
XPR nd pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
* Twice the cascode gate generator top device at twice its current, so the
* pin sits at the generator foot. 1 nA rather than 0.5 nA doubles the pin
* pole against the 100 fF sensor, which sets the input bandwidth.
XNC nd vbl pin vss sg13_lv_nmos w=1.8u l=10u ng=6

* SINK AND COPY
* The sink works at V_DS = UT*ln 10 and carries 0.875 of the current of
* the saturated copy, within 0.3% from slow_cold to typical. Seven units
* against eight set the ratio by count; units of unequal length drift
* apart by 4% over the corners.
XS1A pin nd s1a vss sg13_lv_nmos w=2u l=10u
XS1B s1a nd s1b vss sg13_lv_nmos w=2u l=10u
XS1C s1b nd s1c vss sg13_lv_nmos w=2u l=10u
XS1D s1c nd s1d vss sg13_lv_nmos w=2u l=10u
XS1E s1d nd s1e vss sg13_lv_nmos w=2u l=10u
XS1F s1e nd s1f vss sg13_lv_nmos w=2u l=10u
XS1G s1f nd vss vss sg13_lv_nmos w=2u l=10u

XS2A x nd s2a vss sg13_lv_nmos w=2u l=10u
XS2B s2a nd s2b vss sg13_lv_nmos w=2u l=10u
XS2C s2b nd s2c vss sg13_lv_nmos w=2u l=10u
XS2D s2c nd s2d vss sg13_lv_nmos w=2u l=10u
XS2E s2d nd s2e vss sg13_lv_nmos w=2u l=10u
XS2F s2e nd s2f vss sg13_lv_nmos w=2u l=10u
XS2G s2f nd s2g vss sg13_lv_nmos w=2u l=10u
XS2H s2g nd vss vss sg13_lv_nmos w=2u l=10u

* The cascode current also passes the sink, so an equal source returns it to x.
XPX x pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2

* SINK GATE CAPACITOR
* The gate areas alone keep the loop from overshooting, but without this
* accumulation PMOS and its twins in the chains, ripple_10k rises by 7 pA
* at slow_cold.
XCD vss nd vss vss sg13_lv_pmos w=10u l=10u

* WIRE LOADS
XC1 nd vss cparasitic c=3f
XC2 x vss cparasitic c=5f
.ends input
