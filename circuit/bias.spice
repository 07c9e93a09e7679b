* Bias distributor: one 5 nA reference into I_B1..I_B3, I_S, I_S', I_0, I_0' at 5 nA or 50 nA
.subckt bias iref range ib1 ib2 ib3 is isx i0 i0x vcm vbl lo vdd vss

* RANGE INVERTER
* The only inverter of the range pin, sized for least leakage: its NMOS is
* off through the whole low range, where three 0.15/0.13 in series pass
* about 1 pA at typical and 50 pA at fast_hot.
XIP lo range vdd vdd sg13_lv_pmos w=0.15u l=1u
XINA lo range ina vss sg13_lv_nmos w=0.15u l=0.13u
XINB ina range inb vss sg13_lv_nmos w=0.15u l=0.13u
XINC inb range vss vss sg13_lv_nmos w=0.15u l=0.13u

* MASTER
* Ten 2/8 units on iref in the low range, one in the high range. The
* switch acts only here, so every output ratio is the same in both ranges.
XMA iref iref vdd vdd sg13_lv_pmos w=2u l=8u
XMB nsw iref vdd vdd sg13_lv_pmos w=18u l=8u ng=9
* Off switch leaks about 15 pA at fast_hot with 0.3/2; range high turns it off.
XSW iref range nsw vdd sg13_lv_pmos w=0.3u l=2u
XHD nsw lo vdd vdd sg13_lv_pmos w=0.3u l=2u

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
* Three stacked self-cascodes of 0.3/0.25 units, fed 0.25, 0.25 and 0.5 nA
* in both ranges. Each top unit over its twenty in series gives about
* 4 UT, and vcm comes to about 12.5 UT. Units shorter than 0.25 um would
* sit in moderate inversion at slow_cold, and longer ones lose their
* threshold at fast_hot, where the gates must still clear vcm.
XG1 ng1 ng1 x1 vss sg13_lv_nmos w=0.3u l=0.25u
XG2 ng2 ng2 x2 vss sg13_lv_nmos w=0.3u l=0.25u
XG3 ng3 ng3 vcm vss sg13_lv_nmos w=0.3u l=0.25u
* Typed out by circuit/stack.tcl.
XK1_1 x1 ng1 k1_1 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_2 k1_1 ng1 k1_2 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_3 k1_2 ng1 k1_3 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_4 k1_3 ng1 k1_4 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_5 k1_4 ng1 k1_5 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_6 k1_5 ng1 k1_6 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_7 k1_6 ng1 k1_7 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_8 k1_7 ng1 k1_8 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_9 k1_8 ng1 k1_9 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_10 k1_9 ng1 k1_10 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_11 k1_10 ng1 k1_11 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_12 k1_11 ng1 k1_12 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_13 k1_12 ng1 k1_13 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_14 k1_13 ng1 k1_14 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_15 k1_14 ng1 k1_15 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_16 k1_15 ng1 k1_16 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_17 k1_16 ng1 k1_17 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_18 k1_17 ng1 k1_18 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_19 k1_18 ng1 k1_19 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_20 k1_19 ng1 vss vss sg13_lv_nmos w=0.3u l=0.25u

XK2_1 x2 ng2 k2_1 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_2 k2_1 ng2 k2_2 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_3 k2_2 ng2 k2_3 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_4 k2_3 ng2 k2_4 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_5 k2_4 ng2 k2_5 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_6 k2_5 ng2 k2_6 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_7 k2_6 ng2 k2_7 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_8 k2_7 ng2 k2_8 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_9 k2_8 ng2 k2_9 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_10 k2_9 ng2 k2_10 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_11 k2_10 ng2 k2_11 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_12 k2_11 ng2 k2_12 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_13 k2_12 ng2 k2_13 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_14 k2_13 ng2 k2_14 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_15 k2_14 ng2 k2_15 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_16 k2_15 ng2 k2_16 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_17 k2_16 ng2 k2_17 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_18 k2_17 ng2 k2_18 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_19 k2_18 ng2 k2_19 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_20 k2_19 ng2 x1 vss sg13_lv_nmos w=0.3u l=0.25u

XK3_1 vcm ng3 k3_1 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_2 k3_1 ng3 k3_2 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_3 k3_2 ng3 k3_3 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_4 k3_3 ng3 k3_4 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_5 k3_4 ng3 k3_5 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_6 k3_5 ng3 k3_6 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_7 k3_6 ng3 k3_7 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_8 k3_7 ng3 k3_8 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_9 k3_8 ng3 k3_9 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_10 k3_9 ng3 k3_10 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_11 k3_10 ng3 k3_11 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_12 k3_11 ng3 x2 vss sg13_lv_nmos w=0.3u l=0.25u
XLV k3_3 lo x2 vss sg13_lv_nmos w=0.15u l=0.13u

* Feeds from the master gate: one or two units in the low range, ten times
* the length in the high range, where the switch opens across the 0.5/9
* extension. The generator current then does not scale with the range.
XF1A f1a iref vdd vdd sg13_lv_pmos w=2u l=8u
XF1B f1b iref f1a vdd sg13_lv_pmos w=2u l=8u
XE1A f1b iref e1a vdd sg13_lv_pmos w=0.5u l=9u
XE1B e1a iref e1b vdd sg13_lv_pmos w=0.5u l=9u
XE1C e1b iref e1c vdd sg13_lv_pmos w=0.5u l=9u
XE1D e1c iref ng1 vdd sg13_lv_pmos w=0.5u l=9u
XS1 f1b range ng1 vdd sg13_lv_pmos w=0.3u l=1u

XF2A f2a iref vdd vdd sg13_lv_pmos w=2u l=8u
XF2B f2b iref f2a vdd sg13_lv_pmos w=2u l=8u
XE2A f2b iref e2a vdd sg13_lv_pmos w=0.5u l=9u
XE2B e2a iref e2b vdd sg13_lv_pmos w=0.5u l=9u
XE2C e2b iref e2c vdd sg13_lv_pmos w=0.5u l=9u
XE2D e2c iref ng2 vdd sg13_lv_pmos w=0.5u l=9u
XS2 f2b range ng2 vdd sg13_lv_pmos w=0.3u l=1u

XF3 f3 iref vdd vdd sg13_lv_pmos w=2u l=8u
XE3A f3 iref e3a vdd sg13_lv_pmos w=0.5u l=9u
XE3B e3a iref ng3 vdd sg13_lv_pmos w=0.5u l=9u
XS3 f3 range ng3 vdd sg13_lv_pmos w=0.3u l=1u

* PMOS in depletion, well and channel on vss: an NMOS here would tunnel
* about 5 pA per um2 at vcm = 0.34 V at fast_hot, this one 0.13.
XCV vss vcm vss vss sg13_lv_pmos w=30u l=10u ng=3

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
