* Bias distributor: one 5 nA reference into I_B1..I_B3, I_S, I_S', I_0, I_0' at 5 nA or 50 nA
.subckt bias iref range ib1 ib2 ib3 is isx i0 i0x vcm vbl lo vdd vss

* RANGE INVERTER
* The only inverter of the range pin; every switch of the core takes range or lo.
XIP lo range vdd vdd sg13_lv_pmos w=0.3u l=2u
XIN lo range vss vss sg13_lv_nmos w=0.3u l=0.13u

* MASTER
* Ten 2/8 units on iref in the low range, one in the high range. The
* switch acts only here, so every output ratio is the same in both ranges.
XMA iref iref vdd vdd sg13_lv_pmos w=2u l=8u
XMB nsw iref vdd vdd sg13_lv_pmos w=18u l=8u ng=9
* Off switch leaks about 15 pA at fast_hot with 0.3/2; range high turns it off.
XSW iref range nsw vdd sg13_lv_pmos w=0.3u l=2u

* Accumulation-mode PMOS, gate on vdd and well on the master gate: 1600 um2,
* about 24 pF, so the 100 fF of the reference does not move the bias under
* rail ripple.
XCM iref vdd iref iref sg13_lv_pmos w=160u l=10u ng=16

* OUTPUTS
* Ten units each, eight for I_0 and I_0'; ib2 and ib3 are the common-centroid
* pair of the layout.
XO1 ib1 iref vdd vdd sg13_lv_pmos w=20u l=8u ng=10
XO2 ib2 iref vdd vdd sg13_lv_pmos w=20u l=8u ng=10
XO3 ib3 iref vdd vdd sg13_lv_pmos w=20u l=8u ng=10
XO4 is iref vdd vdd sg13_lv_pmos w=20u l=8u ng=10
XO5 isx iref vdd vdd sg13_lv_pmos w=20u l=8u ng=10
XO6 i0 iref vdd vdd sg13_lv_pmos w=16u l=8u ng=8
XO7 i0x iref vdd vdd sg13_lv_pmos w=16u l=8u ng=8

* COMMON-MODE LEVEL
* Two stacked self-cascodes of 0.3/10 units at 0.5 nA, two in parallel on top
* of ten in series, give vcm = UT*(ln 41 + ln 21), about 6.8 UT, independent
* of current and threshold in weak inversion.
XV1 ng1 iref vdd vdd sg13_lv_pmos w=2u l=8u
XV2 ng2 iref vdd vdd sg13_lv_pmos w=2u l=8u

XT1 ng1 ng1 x1 vss sg13_lv_nmos w=0.6u l=10u ng=2
XB1A x1 ng1 b1a vss sg13_lv_nmos w=0.3u l=10u
XB1B b1a ng1 b1b vss sg13_lv_nmos w=0.3u l=10u
XB1C b1b ng1 b1c vss sg13_lv_nmos w=0.3u l=10u
XB1D b1c ng1 b1d vss sg13_lv_nmos w=0.3u l=10u
XB1E b1d ng1 b1e vss sg13_lv_nmos w=0.3u l=10u
XB1F b1e ng1 b1f vss sg13_lv_nmos w=0.3u l=10u
XB1G b1f ng1 b1g vss sg13_lv_nmos w=0.3u l=10u
XB1H b1g ng1 b1h vss sg13_lv_nmos w=0.3u l=10u
XB1I b1h ng1 b1i vss sg13_lv_nmos w=0.3u l=10u
XB1J b1i ng1 vss vss sg13_lv_nmos w=0.3u l=10u

XT2 ng2 ng2 vcm vss sg13_lv_nmos w=0.6u l=10u ng=2
XB2A vcm ng2 b2a vss sg13_lv_nmos w=0.3u l=10u
XB2B b2a ng2 b2b vss sg13_lv_nmos w=0.3u l=10u
XB2C b2b ng2 b2c vss sg13_lv_nmos w=0.3u l=10u
XB2D b2c ng2 b2d vss sg13_lv_nmos w=0.3u l=10u
XB2E b2d ng2 b2e vss sg13_lv_nmos w=0.3u l=10u
XB2F b2e ng2 b2f vss sg13_lv_nmos w=0.3u l=10u
XB2G b2f ng2 b2g vss sg13_lv_nmos w=0.3u l=10u
XB2H b2g ng2 b2h vss sg13_lv_nmos w=0.3u l=10u
XB2I b2h ng2 b2i vss sg13_lv_nmos w=0.3u l=10u
XB2J b2i ng2 x1 vss sg13_lv_nmos w=0.3u l=10u

* vcm feeds only DTMOS gates and wells, so a MOS capacitor holds it quiet.
XCV vss vcm vss vss sg13_lv_nmos w=10u l=10u

* INPUT CASCODE GATE
* Three parallel units on three in series (r = 9) put the low-voltage inputs
* near UT*ln 10; outside weak inversion the pins sit at 60 to 90 mV over the
* corners and the grid.
XV3 vbl iref vdd vdd sg13_lv_pmos w=2u l=8u
XT3 vbl vbl y1 vss sg13_lv_nmos w=0.9u l=10u ng=3
XY3A y1 vbl y2 vss sg13_lv_nmos w=0.3u l=10u
XY3B y2 vbl y3 vss sg13_lv_nmos w=0.3u l=10u
XY3C y3 vbl vss vss sg13_lv_nmos w=0.3u l=10u
XCL vss vbl vss vss sg13_lv_nmos w=5u l=10u
.ends bias
