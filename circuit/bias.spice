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
