* Bias distributor: one 5 nA reference into I_B1..I_B3, I_S, I_S', I_0, I_0' at 5 nA or 50 nA
.subckt bias iref range ib1 ib2 ib3 is isx i0 i0x vcm vbl lo vdd vss

* RANGE INVERTER
* The only inverter of the range pin. Its NMOS is off through the whole low
* range, so it is three 0.3/0.13 units in series for least leakage. A 0.15
* um finger breaks the layout rows' Metal1 spacing.
XIP lo range vdd vdd sg13_lv_pmos w=0.3u l=1u
XINA lo range ina vss sg13_lv_nmos w=0.3u l=0.13u
XINB ina range inb vss sg13_lv_nmos w=0.3u l=0.13u
XINC inb range vss vss sg13_lv_nmos w=0.3u l=0.13u

* MASTER
* Ten 2/8 units on iref in the low range, one in the high range. The
* switch acts only here, so every output ratio is the same in both ranges.
XMA iref iref vdd vdd sg13_lv_pmos w=2u l=8u
XMB nsw iref vdd vdd sg13_lv_pmos w=18u l=8u ng=9
* Off switch leaks about 15 pA at fast_hot with 0.3/2; range high turns it off.
XSW iref range nsw vdd sg13_lv_pmos w=0.3u l=2u
* Holds the nine units' drain near vdd while they are off, so that it does
* not float on leakage. The hold passes at most a small copy of the master
* current, because it conducts together with the switch for part of each
* range edge, and a plain switch to vdd then pulled the master gate to the
* rail (iref at 0.79 V with range at 0.44 to 0.48 V, typical).
XHS hs iref vdd vdd sg13_lv_pmos w=0.3u l=8u
XHD nsw lo hs vdd sg13_lv_pmos w=0.3u l=2u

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
* in both ranges. The top of each is three units (two in the last stage) so
* that it stays saturated at fast_hot, where a single unit sat at 1 UT and
* left vcm 42 mV under its slow value at 70 C. Units shorter than 0.25 um
* would sit in moderate inversion at slow_cold, and longer ones lose their
* threshold at fast_hot.
* The stacks were typed out by circuit/stack.tcl.
XG1_1 ng1 ng1 g1_1 vss sg13_lv_nmos w=0.3u l=0.25u
XG1_2 g1_1 ng1 g1_2 vss sg13_lv_nmos w=0.3u l=0.25u
XG1_3 g1_2 ng1 x1 vss sg13_lv_nmos w=0.3u l=0.25u
XG2_1 ng2 ng2 g2_1 vss sg13_lv_nmos w=0.3u l=0.25u
XG2_2 g2_1 ng2 g2_2 vss sg13_lv_nmos w=0.3u l=0.25u
XG2_3 g2_2 ng2 x2 vss sg13_lv_nmos w=0.3u l=0.25u
XG3_1 ng3 ng3 g3_1 vss sg13_lv_nmos w=0.3u l=0.25u
XG3_2 g3_1 ng3 vcm vss sg13_lv_nmos w=0.3u l=0.25u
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
XK1_20 k1_19 ng1 k1_20 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_21 k1_20 ng1 k1_21 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_22 k1_21 ng1 k1_22 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_23 k1_22 ng1 k1_23 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_24 k1_23 ng1 k1_24 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_25 k1_24 ng1 k1_25 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_26 k1_25 ng1 k1_26 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_27 k1_26 ng1 k1_27 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_28 k1_27 ng1 k1_28 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_29 k1_28 ng1 k1_29 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_30 k1_29 ng1 k1_30 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_31 k1_30 ng1 k1_31 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_32 k1_31 ng1 k1_32 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_33 k1_32 ng1 k1_33 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_34 k1_33 ng1 k1_34 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_35 k1_34 ng1 k1_35 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_36 k1_35 ng1 k1_36 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_37 k1_36 ng1 k1_37 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_38 k1_37 ng1 k1_38 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_39 k1_38 ng1 k1_39 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_40 k1_39 ng1 k1_40 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_41 k1_40 ng1 k1_41 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_42 k1_41 ng1 k1_42 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_43 k1_42 ng1 k1_43 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_44 k1_43 ng1 k1_44 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_45 k1_44 ng1 k1_45 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_46 k1_45 ng1 k1_46 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_47 k1_46 ng1 k1_47 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_48 k1_47 ng1 k1_48 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_49 k1_48 ng1 k1_49 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_50 k1_49 ng1 k1_50 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_51 k1_50 ng1 k1_51 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_52 k1_51 ng1 k1_52 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_53 k1_52 ng1 k1_53 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_54 k1_53 ng1 k1_54 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_55 k1_54 ng1 k1_55 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_56 k1_55 ng1 k1_56 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_57 k1_56 ng1 k1_57 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_58 k1_57 ng1 k1_58 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_59 k1_58 ng1 k1_59 vss sg13_lv_nmos w=0.3u l=0.25u
XK1_60 k1_59 ng1 vss vss sg13_lv_nmos w=0.3u l=0.25u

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
XK2_20 k2_19 ng2 k2_20 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_21 k2_20 ng2 k2_21 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_22 k2_21 ng2 k2_22 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_23 k2_22 ng2 k2_23 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_24 k2_23 ng2 k2_24 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_25 k2_24 ng2 k2_25 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_26 k2_25 ng2 k2_26 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_27 k2_26 ng2 k2_27 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_28 k2_27 ng2 k2_28 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_29 k2_28 ng2 k2_29 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_30 k2_29 ng2 k2_30 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_31 k2_30 ng2 k2_31 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_32 k2_31 ng2 k2_32 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_33 k2_32 ng2 k2_33 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_34 k2_33 ng2 k2_34 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_35 k2_34 ng2 k2_35 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_36 k2_35 ng2 k2_36 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_37 k2_36 ng2 k2_37 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_38 k2_37 ng2 k2_38 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_39 k2_38 ng2 k2_39 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_40 k2_39 ng2 k2_40 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_41 k2_40 ng2 k2_41 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_42 k2_41 ng2 k2_42 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_43 k2_42 ng2 k2_43 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_44 k2_43 ng2 k2_44 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_45 k2_44 ng2 k2_45 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_46 k2_45 ng2 k2_46 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_47 k2_46 ng2 k2_47 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_48 k2_47 ng2 k2_48 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_49 k2_48 ng2 k2_49 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_50 k2_49 ng2 k2_50 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_51 k2_50 ng2 k2_51 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_52 k2_51 ng2 k2_52 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_53 k2_52 ng2 k2_53 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_54 k2_53 ng2 k2_54 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_55 k2_54 ng2 k2_55 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_56 k2_55 ng2 k2_56 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_57 k2_56 ng2 k2_57 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_58 k2_57 ng2 k2_58 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_59 k2_58 ng2 k2_59 vss sg13_lv_nmos w=0.3u l=0.25u
XK2_60 k2_59 ng2 x1 vss sg13_lv_nmos w=0.3u l=0.25u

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
XK3_12 k3_11 ng3 k3_12 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_13 k3_12 ng3 k3_13 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_14 k3_13 ng3 k3_14 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_15 k3_14 ng3 k3_15 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_16 k3_15 ng3 k3_16 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_17 k3_16 ng3 k3_17 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_18 k3_17 ng3 k3_18 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_19 k3_18 ng3 k3_19 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_20 k3_19 ng3 k3_20 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_21 k3_20 ng3 k3_21 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_22 k3_21 ng3 k3_22 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_23 k3_22 ng3 k3_23 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_24 k3_23 ng3 k3_24 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_25 k3_24 ng3 k3_25 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_26 k3_25 ng3 k3_26 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_27 k3_26 ng3 k3_27 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_28 k3_27 ng3 k3_28 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_29 k3_28 ng3 k3_29 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_30 k3_29 ng3 k3_30 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_31 k3_30 ng3 k3_31 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_32 k3_31 ng3 k3_32 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_33 k3_32 ng3 k3_33 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_34 k3_33 ng3 k3_34 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_35 k3_34 ng3 k3_35 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_36 k3_35 ng3 k3_36 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_37 k3_36 ng3 k3_37 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_38 k3_37 ng3 k3_38 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_39 k3_38 ng3 k3_39 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_40 k3_39 ng3 k3_40 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_41 k3_40 ng3 k3_41 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_42 k3_41 ng3 k3_42 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_43 k3_42 ng3 k3_43 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_44 k3_43 ng3 k3_44 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_45 k3_44 ng3 k3_45 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_46 k3_45 ng3 k3_46 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_47 k3_46 ng3 k3_47 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_48 k3_47 ng3 k3_48 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_49 k3_48 ng3 k3_49 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_50 k3_49 ng3 k3_50 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_51 k3_50 ng3 k3_51 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_52 k3_51 ng3 k3_52 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_53 k3_52 ng3 k3_53 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_54 k3_53 ng3 k3_54 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_55 k3_54 ng3 k3_55 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_56 k3_55 ng3 k3_56 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_57 k3_56 ng3 k3_57 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_58 k3_57 ng3 k3_58 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_59 k3_58 ng3 k3_59 vss sg13_lv_nmos w=0.3u l=0.25u
XK3_60 k3_59 ng3 x2 vss sg13_lv_nmos w=0.3u l=0.25u
* The low range shorts all but the nine lowest units of the last stage,
* because the load stacks at a tenth of the current need about 45 mV less.
* With the switch at the foot of the stack instead, gmin and source stepping
* failed in the high range at typical.
XLV vcm lo k3_51 vss sg13_lv_nmos w=0.3u l=0.13u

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
* A 0.5 nA diode of 0.5/0.5 units, 1/128. Every input cascode is the same
* unit at sixteen times the width over length and twice the current, so the
* pins sit about UT*ln 8 under vbl in weak inversion, independent of the
* threshold. Short units keep the diode out of leakage at fast_hot.
* 0.5 nA
XV3 vbl iref vdd vdd sg13_lv_pmos w=2u l=8u
* Typed out by circuit/stack.tcl.
XT3_1 vbl vbl t3_1 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_2 t3_1 vbl t3_2 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_3 t3_2 vbl t3_3 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_4 t3_3 vbl t3_4 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_5 t3_4 vbl t3_5 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_6 t3_5 vbl t3_6 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_7 t3_6 vbl t3_7 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_8 t3_7 vbl t3_8 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_9 t3_8 vbl t3_9 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_10 t3_9 vbl t3_10 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_11 t3_10 vbl t3_11 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_12 t3_11 vbl t3_12 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_13 t3_12 vbl t3_13 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_14 t3_13 vbl t3_14 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_15 t3_14 vbl t3_15 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_16 t3_15 vbl t3_16 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_17 t3_16 vbl t3_17 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_18 t3_17 vbl t3_18 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_19 t3_18 vbl t3_19 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_20 t3_19 vbl t3_20 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_21 t3_20 vbl t3_21 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_22 t3_21 vbl t3_22 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_23 t3_22 vbl t3_23 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_24 t3_23 vbl t3_24 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_25 t3_24 vbl t3_25 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_26 t3_25 vbl t3_26 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_27 t3_26 vbl t3_27 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_28 t3_27 vbl t3_28 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_29 t3_28 vbl t3_29 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_30 t3_29 vbl t3_30 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_31 t3_30 vbl t3_31 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_32 t3_31 vbl t3_32 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_33 t3_32 vbl t3_33 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_34 t3_33 vbl t3_34 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_35 t3_34 vbl t3_35 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_36 t3_35 vbl t3_36 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_37 t3_36 vbl t3_37 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_38 t3_37 vbl t3_38 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_39 t3_38 vbl t3_39 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_40 t3_39 vbl t3_40 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_41 t3_40 vbl t3_41 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_42 t3_41 vbl t3_42 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_43 t3_42 vbl t3_43 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_44 t3_43 vbl t3_44 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_45 t3_44 vbl t3_45 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_46 t3_45 vbl t3_46 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_47 t3_46 vbl t3_47 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_48 t3_47 vbl t3_48 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_49 t3_48 vbl t3_49 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_50 t3_49 vbl t3_50 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_51 t3_50 vbl t3_51 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_52 t3_51 vbl t3_52 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_53 t3_52 vbl t3_53 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_54 t3_53 vbl t3_54 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_55 t3_54 vbl t3_55 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_56 t3_55 vbl t3_56 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_57 t3_56 vbl t3_57 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_58 t3_57 vbl t3_58 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_59 t3_58 vbl t3_59 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_60 t3_59 vbl t3_60 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_61 t3_60 vbl t3_61 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_62 t3_61 vbl t3_62 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_63 t3_62 vbl t3_63 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_64 t3_63 vbl t3_64 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_65 t3_64 vbl t3_65 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_66 t3_65 vbl t3_66 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_67 t3_66 vbl t3_67 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_68 t3_67 vbl t3_68 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_69 t3_68 vbl t3_69 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_70 t3_69 vbl t3_70 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_71 t3_70 vbl t3_71 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_72 t3_71 vbl t3_72 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_73 t3_72 vbl t3_73 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_74 t3_73 vbl t3_74 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_75 t3_74 vbl t3_75 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_76 t3_75 vbl t3_76 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_77 t3_76 vbl t3_77 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_78 t3_77 vbl t3_78 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_79 t3_78 vbl t3_79 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_80 t3_79 vbl t3_80 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_81 t3_80 vbl t3_81 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_82 t3_81 vbl t3_82 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_83 t3_82 vbl t3_83 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_84 t3_83 vbl t3_84 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_85 t3_84 vbl t3_85 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_86 t3_85 vbl t3_86 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_87 t3_86 vbl t3_87 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_88 t3_87 vbl t3_88 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_89 t3_88 vbl t3_89 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_90 t3_89 vbl t3_90 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_91 t3_90 vbl t3_91 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_92 t3_91 vbl t3_92 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_93 t3_92 vbl t3_93 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_94 t3_93 vbl t3_94 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_95 t3_94 vbl t3_95 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_96 t3_95 vbl t3_96 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_97 t3_96 vbl t3_97 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_98 t3_97 vbl t3_98 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_99 t3_98 vbl t3_99 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_100 t3_99 vbl t3_100 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_101 t3_100 vbl t3_101 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_102 t3_101 vbl t3_102 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_103 t3_102 vbl t3_103 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_104 t3_103 vbl t3_104 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_105 t3_104 vbl t3_105 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_106 t3_105 vbl t3_106 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_107 t3_106 vbl t3_107 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_108 t3_107 vbl t3_108 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_109 t3_108 vbl t3_109 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_110 t3_109 vbl t3_110 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_111 t3_110 vbl t3_111 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_112 t3_111 vbl t3_112 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_113 t3_112 vbl t3_113 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_114 t3_113 vbl t3_114 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_115 t3_114 vbl t3_115 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_116 t3_115 vbl t3_116 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_117 t3_116 vbl t3_117 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_118 t3_117 vbl t3_118 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_119 t3_118 vbl t3_119 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_120 t3_119 vbl t3_120 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_121 t3_120 vbl t3_121 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_122 t3_121 vbl t3_122 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_123 t3_122 vbl t3_123 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_124 t3_123 vbl t3_124 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_125 t3_124 vbl t3_125 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_126 t3_125 vbl t3_126 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_127 t3_126 vbl t3_127 vss sg13_lv_nmos w=0.5u l=0.5u
XT3_128 t3_127 vbl vss vss sg13_lv_nmos w=0.5u l=0.5u
XCL vss vbl vss vss sg13_lv_nmos w=5u l=10u
.ends bias
