* Three identical low-voltage input chains, each copying its input current into a PMOS tail source
.subckt tails in1 in2 in3 tail1 tail2 tail3 vbl pb vdd vss

* Every chain is the input block's regulated sink. A cascode on vbl holds the
* input at 50 to 90 mV, the sink and the copy are the same stack on one
* gate, and a PMOS pair holds the copy's drain at the input, so the copy
* equals the sink at any inversion level. The copy feeds a PMOS diode and
* its tail mirror, and a source on the diode returns the cascode current.
* The chains are identical, so the chain gain cancels in (T2 - T3)/T1.

* CHAIN 1
* 1 nA, twice the vbl generator current
XPR1 nd1 pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
* returns the cascode current
XPC1 pd1 pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
* 120 um2 for the tail ratio
XPD1 pd1 pd1 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
XPT1 tail1 pd1 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
* sink gate damping
XCD1 vss nd1 vss vss sg13_lv_pmos w=10u l=10u

* copy drain regulation, as in the input block
* 1/16, passes 100 nA at slow_cold under the pair's source
XNX1 pd1 g1 c1 vss sg13_lv_nmos w=0.5u l=8u
* 0.5 nA
XPQ1 cs1 pb vdd vdd sg13_lv_pmos w=2u l=8u
XPA1A ma1 in1 cs1 vdd sg13_lv_pmos w=0.5u l=8u
XPA1B ca1 in1 ma1 vdd sg13_lv_pmos w=0.5u l=8u
XPB1A mb1 c1 cs1 vdd sg13_lv_pmos w=0.5u l=8u
XPB1B g1 c1 mb1 vdd sg13_lv_pmos w=0.5u l=8u

* CHAIN 2
* 1 nA, twice the vbl generator current
XPR2 nd2 pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
* returns the cascode current
XPC2 pd2 pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
* 120 um2 for the tail ratio
XPD2 pd2 pd2 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
XPT2 tail2 pd2 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
* sink gate damping
XCD2 vss nd2 vss vss sg13_lv_pmos w=10u l=10u

* copy drain regulation, as in the input block
* 1/16, passes 100 nA at slow_cold under the pair's source
XNX2 pd2 g2 c2 vss sg13_lv_nmos w=0.5u l=8u
* 0.5 nA
XPQ2 cs2 pb vdd vdd sg13_lv_pmos w=2u l=8u
XPA2A ma2 in2 cs2 vdd sg13_lv_pmos w=0.5u l=8u
XPA2B ca2 in2 ma2 vdd sg13_lv_pmos w=0.5u l=8u
XPB2A mb2 c2 cs2 vdd sg13_lv_pmos w=0.5u l=8u
XPB2B g2 c2 mb2 vdd sg13_lv_pmos w=0.5u l=8u

* CHAIN 3
* 1 nA, twice the vbl generator current
XPR3 nd3 pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
* returns the cascode current
XPC3 pd3 pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
* 120 um2 for the tail ratio
XPD3 pd3 pd3 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
XPT3 tail3 pd3 vdd vdd sg13_lv_pmos w=12u l=10u ng=4
* sink gate damping
XCD3 vss nd3 vss vss sg13_lv_pmos w=10u l=10u

* copy drain regulation, as in the input block
* 1/16, passes 100 nA at slow_cold under the pair's source
XNX3 pd3 g3 c3 vss sg13_lv_nmos w=0.5u l=8u
* 0.5 nA
XPQ3 cs3 pb vdd vdd sg13_lv_pmos w=2u l=8u
XPA3A ma3 in3 cs3 vdd sg13_lv_pmos w=0.5u l=8u
XPA3B ca3 in3 ma3 vdd sg13_lv_pmos w=0.5u l=8u
XPB3A mb3 c3 cs3 vdd sg13_lv_pmos w=0.5u l=8u
XPB3B g3 c3 mb3 vdd sg13_lv_pmos w=0.5u l=8u

* STACKS
* Typed out by circuit/stack.tcl. The cascodes match the vbl generator's
* 0.5/0.5 units at sixteen times its width over length and twice its
* current, so the input sits about UT*ln 8 under vbl. Sink and copy are
* 100 units of 3/0.5 (1/17, 150 um2): the short units keep their threshold
* at fast_hot, and the area sets the copy ratio's spread. The comparator
* mirrors are 1/320 in 0.5/10 units, as in the input block.

* chain 1
XNC1_1 nd1 vbl nc1_1 vss sg13_lv_nmos w=0.5u l=0.5u
XNC1_2 nc1_1 vbl nc1_2 vss sg13_lv_nmos w=0.5u l=0.5u
XNC1_3 nc1_2 vbl nc1_3 vss sg13_lv_nmos w=0.5u l=0.5u
XNC1_4 nc1_3 vbl nc1_4 vss sg13_lv_nmos w=0.5u l=0.5u
XNC1_5 nc1_4 vbl nc1_5 vss sg13_lv_nmos w=0.5u l=0.5u
XNC1_6 nc1_5 vbl nc1_6 vss sg13_lv_nmos w=0.5u l=0.5u
XNC1_7 nc1_6 vbl nc1_7 vss sg13_lv_nmos w=0.5u l=0.5u
XNC1_8 nc1_7 vbl in1 vss sg13_lv_nmos w=0.5u l=0.5u
XS1_1 in1 nd1 s1_1 vss sg13_lv_nmos w=3u l=0.5u
XS1_2 s1_1 nd1 s1_2 vss sg13_lv_nmos w=3u l=0.5u
XS1_3 s1_2 nd1 s1_3 vss sg13_lv_nmos w=3u l=0.5u
XS1_4 s1_3 nd1 s1_4 vss sg13_lv_nmos w=3u l=0.5u
XS1_5 s1_4 nd1 s1_5 vss sg13_lv_nmos w=3u l=0.5u
XS1_6 s1_5 nd1 s1_6 vss sg13_lv_nmos w=3u l=0.5u
XS1_7 s1_6 nd1 s1_7 vss sg13_lv_nmos w=3u l=0.5u
XS1_8 s1_7 nd1 s1_8 vss sg13_lv_nmos w=3u l=0.5u
XS1_9 s1_8 nd1 s1_9 vss sg13_lv_nmos w=3u l=0.5u
XS1_10 s1_9 nd1 s1_10 vss sg13_lv_nmos w=3u l=0.5u
XS1_11 s1_10 nd1 s1_11 vss sg13_lv_nmos w=3u l=0.5u
XS1_12 s1_11 nd1 s1_12 vss sg13_lv_nmos w=3u l=0.5u
XS1_13 s1_12 nd1 s1_13 vss sg13_lv_nmos w=3u l=0.5u
XS1_14 s1_13 nd1 s1_14 vss sg13_lv_nmos w=3u l=0.5u
XS1_15 s1_14 nd1 s1_15 vss sg13_lv_nmos w=3u l=0.5u
XS1_16 s1_15 nd1 s1_16 vss sg13_lv_nmos w=3u l=0.5u
XS1_17 s1_16 nd1 s1_17 vss sg13_lv_nmos w=3u l=0.5u
XS1_18 s1_17 nd1 s1_18 vss sg13_lv_nmos w=3u l=0.5u
XS1_19 s1_18 nd1 s1_19 vss sg13_lv_nmos w=3u l=0.5u
XS1_20 s1_19 nd1 s1_20 vss sg13_lv_nmos w=3u l=0.5u
XS1_21 s1_20 nd1 s1_21 vss sg13_lv_nmos w=3u l=0.5u
XS1_22 s1_21 nd1 s1_22 vss sg13_lv_nmos w=3u l=0.5u
XS1_23 s1_22 nd1 s1_23 vss sg13_lv_nmos w=3u l=0.5u
XS1_24 s1_23 nd1 s1_24 vss sg13_lv_nmos w=3u l=0.5u
XS1_25 s1_24 nd1 s1_25 vss sg13_lv_nmos w=3u l=0.5u
XS1_26 s1_25 nd1 s1_26 vss sg13_lv_nmos w=3u l=0.5u
XS1_27 s1_26 nd1 s1_27 vss sg13_lv_nmos w=3u l=0.5u
XS1_28 s1_27 nd1 s1_28 vss sg13_lv_nmos w=3u l=0.5u
XS1_29 s1_28 nd1 s1_29 vss sg13_lv_nmos w=3u l=0.5u
XS1_30 s1_29 nd1 s1_30 vss sg13_lv_nmos w=3u l=0.5u
XS1_31 s1_30 nd1 s1_31 vss sg13_lv_nmos w=3u l=0.5u
XS1_32 s1_31 nd1 s1_32 vss sg13_lv_nmos w=3u l=0.5u
XS1_33 s1_32 nd1 s1_33 vss sg13_lv_nmos w=3u l=0.5u
XS1_34 s1_33 nd1 s1_34 vss sg13_lv_nmos w=3u l=0.5u
XS1_35 s1_34 nd1 s1_35 vss sg13_lv_nmos w=3u l=0.5u
XS1_36 s1_35 nd1 s1_36 vss sg13_lv_nmos w=3u l=0.5u
XS1_37 s1_36 nd1 s1_37 vss sg13_lv_nmos w=3u l=0.5u
XS1_38 s1_37 nd1 s1_38 vss sg13_lv_nmos w=3u l=0.5u
XS1_39 s1_38 nd1 s1_39 vss sg13_lv_nmos w=3u l=0.5u
XS1_40 s1_39 nd1 s1_40 vss sg13_lv_nmos w=3u l=0.5u
XS1_41 s1_40 nd1 s1_41 vss sg13_lv_nmos w=3u l=0.5u
XS1_42 s1_41 nd1 s1_42 vss sg13_lv_nmos w=3u l=0.5u
XS1_43 s1_42 nd1 s1_43 vss sg13_lv_nmos w=3u l=0.5u
XS1_44 s1_43 nd1 s1_44 vss sg13_lv_nmos w=3u l=0.5u
XS1_45 s1_44 nd1 s1_45 vss sg13_lv_nmos w=3u l=0.5u
XS1_46 s1_45 nd1 s1_46 vss sg13_lv_nmos w=3u l=0.5u
XS1_47 s1_46 nd1 s1_47 vss sg13_lv_nmos w=3u l=0.5u
XS1_48 s1_47 nd1 s1_48 vss sg13_lv_nmos w=3u l=0.5u
XS1_49 s1_48 nd1 s1_49 vss sg13_lv_nmos w=3u l=0.5u
XS1_50 s1_49 nd1 s1_50 vss sg13_lv_nmos w=3u l=0.5u
XS1_51 s1_50 nd1 s1_51 vss sg13_lv_nmos w=3u l=0.5u
XS1_52 s1_51 nd1 s1_52 vss sg13_lv_nmos w=3u l=0.5u
XS1_53 s1_52 nd1 s1_53 vss sg13_lv_nmos w=3u l=0.5u
XS1_54 s1_53 nd1 s1_54 vss sg13_lv_nmos w=3u l=0.5u
XS1_55 s1_54 nd1 s1_55 vss sg13_lv_nmos w=3u l=0.5u
XS1_56 s1_55 nd1 s1_56 vss sg13_lv_nmos w=3u l=0.5u
XS1_57 s1_56 nd1 s1_57 vss sg13_lv_nmos w=3u l=0.5u
XS1_58 s1_57 nd1 s1_58 vss sg13_lv_nmos w=3u l=0.5u
XS1_59 s1_58 nd1 s1_59 vss sg13_lv_nmos w=3u l=0.5u
XS1_60 s1_59 nd1 s1_60 vss sg13_lv_nmos w=3u l=0.5u
XS1_61 s1_60 nd1 s1_61 vss sg13_lv_nmos w=3u l=0.5u
XS1_62 s1_61 nd1 s1_62 vss sg13_lv_nmos w=3u l=0.5u
XS1_63 s1_62 nd1 s1_63 vss sg13_lv_nmos w=3u l=0.5u
XS1_64 s1_63 nd1 s1_64 vss sg13_lv_nmos w=3u l=0.5u
XS1_65 s1_64 nd1 s1_65 vss sg13_lv_nmos w=3u l=0.5u
XS1_66 s1_65 nd1 s1_66 vss sg13_lv_nmos w=3u l=0.5u
XS1_67 s1_66 nd1 s1_67 vss sg13_lv_nmos w=3u l=0.5u
XS1_68 s1_67 nd1 s1_68 vss sg13_lv_nmos w=3u l=0.5u
XS1_69 s1_68 nd1 s1_69 vss sg13_lv_nmos w=3u l=0.5u
XS1_70 s1_69 nd1 s1_70 vss sg13_lv_nmos w=3u l=0.5u
XS1_71 s1_70 nd1 s1_71 vss sg13_lv_nmos w=3u l=0.5u
XS1_72 s1_71 nd1 s1_72 vss sg13_lv_nmos w=3u l=0.5u
XS1_73 s1_72 nd1 s1_73 vss sg13_lv_nmos w=3u l=0.5u
XS1_74 s1_73 nd1 s1_74 vss sg13_lv_nmos w=3u l=0.5u
XS1_75 s1_74 nd1 s1_75 vss sg13_lv_nmos w=3u l=0.5u
XS1_76 s1_75 nd1 s1_76 vss sg13_lv_nmos w=3u l=0.5u
XS1_77 s1_76 nd1 s1_77 vss sg13_lv_nmos w=3u l=0.5u
XS1_78 s1_77 nd1 s1_78 vss sg13_lv_nmos w=3u l=0.5u
XS1_79 s1_78 nd1 s1_79 vss sg13_lv_nmos w=3u l=0.5u
XS1_80 s1_79 nd1 s1_80 vss sg13_lv_nmos w=3u l=0.5u
XS1_81 s1_80 nd1 s1_81 vss sg13_lv_nmos w=3u l=0.5u
XS1_82 s1_81 nd1 s1_82 vss sg13_lv_nmos w=3u l=0.5u
XS1_83 s1_82 nd1 s1_83 vss sg13_lv_nmos w=3u l=0.5u
XS1_84 s1_83 nd1 s1_84 vss sg13_lv_nmos w=3u l=0.5u
XS1_85 s1_84 nd1 s1_85 vss sg13_lv_nmos w=3u l=0.5u
XS1_86 s1_85 nd1 s1_86 vss sg13_lv_nmos w=3u l=0.5u
XS1_87 s1_86 nd1 s1_87 vss sg13_lv_nmos w=3u l=0.5u
XS1_88 s1_87 nd1 s1_88 vss sg13_lv_nmos w=3u l=0.5u
XS1_89 s1_88 nd1 s1_89 vss sg13_lv_nmos w=3u l=0.5u
XS1_90 s1_89 nd1 s1_90 vss sg13_lv_nmos w=3u l=0.5u
XS1_91 s1_90 nd1 s1_91 vss sg13_lv_nmos w=3u l=0.5u
XS1_92 s1_91 nd1 s1_92 vss sg13_lv_nmos w=3u l=0.5u
XS1_93 s1_92 nd1 s1_93 vss sg13_lv_nmos w=3u l=0.5u
XS1_94 s1_93 nd1 s1_94 vss sg13_lv_nmos w=3u l=0.5u
XS1_95 s1_94 nd1 s1_95 vss sg13_lv_nmos w=3u l=0.5u
XS1_96 s1_95 nd1 s1_96 vss sg13_lv_nmos w=3u l=0.5u
XS1_97 s1_96 nd1 s1_97 vss sg13_lv_nmos w=3u l=0.5u
XS1_98 s1_97 nd1 s1_98 vss sg13_lv_nmos w=3u l=0.5u
XS1_99 s1_98 nd1 s1_99 vss sg13_lv_nmos w=3u l=0.5u
XS1_100 s1_99 nd1 vss vss sg13_lv_nmos w=3u l=0.5u
XK1_1 c1 nd1 k1_1 vss sg13_lv_nmos w=3u l=0.5u
XK1_2 k1_1 nd1 k1_2 vss sg13_lv_nmos w=3u l=0.5u
XK1_3 k1_2 nd1 k1_3 vss sg13_lv_nmos w=3u l=0.5u
XK1_4 k1_3 nd1 k1_4 vss sg13_lv_nmos w=3u l=0.5u
XK1_5 k1_4 nd1 k1_5 vss sg13_lv_nmos w=3u l=0.5u
XK1_6 k1_5 nd1 k1_6 vss sg13_lv_nmos w=3u l=0.5u
XK1_7 k1_6 nd1 k1_7 vss sg13_lv_nmos w=3u l=0.5u
XK1_8 k1_7 nd1 k1_8 vss sg13_lv_nmos w=3u l=0.5u
XK1_9 k1_8 nd1 k1_9 vss sg13_lv_nmos w=3u l=0.5u
XK1_10 k1_9 nd1 k1_10 vss sg13_lv_nmos w=3u l=0.5u
XK1_11 k1_10 nd1 k1_11 vss sg13_lv_nmos w=3u l=0.5u
XK1_12 k1_11 nd1 k1_12 vss sg13_lv_nmos w=3u l=0.5u
XK1_13 k1_12 nd1 k1_13 vss sg13_lv_nmos w=3u l=0.5u
XK1_14 k1_13 nd1 k1_14 vss sg13_lv_nmos w=3u l=0.5u
XK1_15 k1_14 nd1 k1_15 vss sg13_lv_nmos w=3u l=0.5u
XK1_16 k1_15 nd1 k1_16 vss sg13_lv_nmos w=3u l=0.5u
XK1_17 k1_16 nd1 k1_17 vss sg13_lv_nmos w=3u l=0.5u
XK1_18 k1_17 nd1 k1_18 vss sg13_lv_nmos w=3u l=0.5u
XK1_19 k1_18 nd1 k1_19 vss sg13_lv_nmos w=3u l=0.5u
XK1_20 k1_19 nd1 k1_20 vss sg13_lv_nmos w=3u l=0.5u
XK1_21 k1_20 nd1 k1_21 vss sg13_lv_nmos w=3u l=0.5u
XK1_22 k1_21 nd1 k1_22 vss sg13_lv_nmos w=3u l=0.5u
XK1_23 k1_22 nd1 k1_23 vss sg13_lv_nmos w=3u l=0.5u
XK1_24 k1_23 nd1 k1_24 vss sg13_lv_nmos w=3u l=0.5u
XK1_25 k1_24 nd1 k1_25 vss sg13_lv_nmos w=3u l=0.5u
XK1_26 k1_25 nd1 k1_26 vss sg13_lv_nmos w=3u l=0.5u
XK1_27 k1_26 nd1 k1_27 vss sg13_lv_nmos w=3u l=0.5u
XK1_28 k1_27 nd1 k1_28 vss sg13_lv_nmos w=3u l=0.5u
XK1_29 k1_28 nd1 k1_29 vss sg13_lv_nmos w=3u l=0.5u
XK1_30 k1_29 nd1 k1_30 vss sg13_lv_nmos w=3u l=0.5u
XK1_31 k1_30 nd1 k1_31 vss sg13_lv_nmos w=3u l=0.5u
XK1_32 k1_31 nd1 k1_32 vss sg13_lv_nmos w=3u l=0.5u
XK1_33 k1_32 nd1 k1_33 vss sg13_lv_nmos w=3u l=0.5u
XK1_34 k1_33 nd1 k1_34 vss sg13_lv_nmos w=3u l=0.5u
XK1_35 k1_34 nd1 k1_35 vss sg13_lv_nmos w=3u l=0.5u
XK1_36 k1_35 nd1 k1_36 vss sg13_lv_nmos w=3u l=0.5u
XK1_37 k1_36 nd1 k1_37 vss sg13_lv_nmos w=3u l=0.5u
XK1_38 k1_37 nd1 k1_38 vss sg13_lv_nmos w=3u l=0.5u
XK1_39 k1_38 nd1 k1_39 vss sg13_lv_nmos w=3u l=0.5u
XK1_40 k1_39 nd1 k1_40 vss sg13_lv_nmos w=3u l=0.5u
XK1_41 k1_40 nd1 k1_41 vss sg13_lv_nmos w=3u l=0.5u
XK1_42 k1_41 nd1 k1_42 vss sg13_lv_nmos w=3u l=0.5u
XK1_43 k1_42 nd1 k1_43 vss sg13_lv_nmos w=3u l=0.5u
XK1_44 k1_43 nd1 k1_44 vss sg13_lv_nmos w=3u l=0.5u
XK1_45 k1_44 nd1 k1_45 vss sg13_lv_nmos w=3u l=0.5u
XK1_46 k1_45 nd1 k1_46 vss sg13_lv_nmos w=3u l=0.5u
XK1_47 k1_46 nd1 k1_47 vss sg13_lv_nmos w=3u l=0.5u
XK1_48 k1_47 nd1 k1_48 vss sg13_lv_nmos w=3u l=0.5u
XK1_49 k1_48 nd1 k1_49 vss sg13_lv_nmos w=3u l=0.5u
XK1_50 k1_49 nd1 k1_50 vss sg13_lv_nmos w=3u l=0.5u
XK1_51 k1_50 nd1 k1_51 vss sg13_lv_nmos w=3u l=0.5u
XK1_52 k1_51 nd1 k1_52 vss sg13_lv_nmos w=3u l=0.5u
XK1_53 k1_52 nd1 k1_53 vss sg13_lv_nmos w=3u l=0.5u
XK1_54 k1_53 nd1 k1_54 vss sg13_lv_nmos w=3u l=0.5u
XK1_55 k1_54 nd1 k1_55 vss sg13_lv_nmos w=3u l=0.5u
XK1_56 k1_55 nd1 k1_56 vss sg13_lv_nmos w=3u l=0.5u
XK1_57 k1_56 nd1 k1_57 vss sg13_lv_nmos w=3u l=0.5u
XK1_58 k1_57 nd1 k1_58 vss sg13_lv_nmos w=3u l=0.5u
XK1_59 k1_58 nd1 k1_59 vss sg13_lv_nmos w=3u l=0.5u
XK1_60 k1_59 nd1 k1_60 vss sg13_lv_nmos w=3u l=0.5u
XK1_61 k1_60 nd1 k1_61 vss sg13_lv_nmos w=3u l=0.5u
XK1_62 k1_61 nd1 k1_62 vss sg13_lv_nmos w=3u l=0.5u
XK1_63 k1_62 nd1 k1_63 vss sg13_lv_nmos w=3u l=0.5u
XK1_64 k1_63 nd1 k1_64 vss sg13_lv_nmos w=3u l=0.5u
XK1_65 k1_64 nd1 k1_65 vss sg13_lv_nmos w=3u l=0.5u
XK1_66 k1_65 nd1 k1_66 vss sg13_lv_nmos w=3u l=0.5u
XK1_67 k1_66 nd1 k1_67 vss sg13_lv_nmos w=3u l=0.5u
XK1_68 k1_67 nd1 k1_68 vss sg13_lv_nmos w=3u l=0.5u
XK1_69 k1_68 nd1 k1_69 vss sg13_lv_nmos w=3u l=0.5u
XK1_70 k1_69 nd1 k1_70 vss sg13_lv_nmos w=3u l=0.5u
XK1_71 k1_70 nd1 k1_71 vss sg13_lv_nmos w=3u l=0.5u
XK1_72 k1_71 nd1 k1_72 vss sg13_lv_nmos w=3u l=0.5u
XK1_73 k1_72 nd1 k1_73 vss sg13_lv_nmos w=3u l=0.5u
XK1_74 k1_73 nd1 k1_74 vss sg13_lv_nmos w=3u l=0.5u
XK1_75 k1_74 nd1 k1_75 vss sg13_lv_nmos w=3u l=0.5u
XK1_76 k1_75 nd1 k1_76 vss sg13_lv_nmos w=3u l=0.5u
XK1_77 k1_76 nd1 k1_77 vss sg13_lv_nmos w=3u l=0.5u
XK1_78 k1_77 nd1 k1_78 vss sg13_lv_nmos w=3u l=0.5u
XK1_79 k1_78 nd1 k1_79 vss sg13_lv_nmos w=3u l=0.5u
XK1_80 k1_79 nd1 k1_80 vss sg13_lv_nmos w=3u l=0.5u
XK1_81 k1_80 nd1 k1_81 vss sg13_lv_nmos w=3u l=0.5u
XK1_82 k1_81 nd1 k1_82 vss sg13_lv_nmos w=3u l=0.5u
XK1_83 k1_82 nd1 k1_83 vss sg13_lv_nmos w=3u l=0.5u
XK1_84 k1_83 nd1 k1_84 vss sg13_lv_nmos w=3u l=0.5u
XK1_85 k1_84 nd1 k1_85 vss sg13_lv_nmos w=3u l=0.5u
XK1_86 k1_85 nd1 k1_86 vss sg13_lv_nmos w=3u l=0.5u
XK1_87 k1_86 nd1 k1_87 vss sg13_lv_nmos w=3u l=0.5u
XK1_88 k1_87 nd1 k1_88 vss sg13_lv_nmos w=3u l=0.5u
XK1_89 k1_88 nd1 k1_89 vss sg13_lv_nmos w=3u l=0.5u
XK1_90 k1_89 nd1 k1_90 vss sg13_lv_nmos w=3u l=0.5u
XK1_91 k1_90 nd1 k1_91 vss sg13_lv_nmos w=3u l=0.5u
XK1_92 k1_91 nd1 k1_92 vss sg13_lv_nmos w=3u l=0.5u
XK1_93 k1_92 nd1 k1_93 vss sg13_lv_nmos w=3u l=0.5u
XK1_94 k1_93 nd1 k1_94 vss sg13_lv_nmos w=3u l=0.5u
XK1_95 k1_94 nd1 k1_95 vss sg13_lv_nmos w=3u l=0.5u
XK1_96 k1_95 nd1 k1_96 vss sg13_lv_nmos w=3u l=0.5u
XK1_97 k1_96 nd1 k1_97 vss sg13_lv_nmos w=3u l=0.5u
XK1_98 k1_97 nd1 k1_98 vss sg13_lv_nmos w=3u l=0.5u
XK1_99 k1_98 nd1 k1_99 vss sg13_lv_nmos w=3u l=0.5u
XK1_100 k1_99 nd1 vss vss sg13_lv_nmos w=3u l=0.5u
XNA1_1 ca1 ca1 na1_1 vss sg13_lv_nmos w=0.5u l=10u
XNA1_2 na1_1 ca1 na1_2 vss sg13_lv_nmos w=0.5u l=10u
XNA1_3 na1_2 ca1 na1_3 vss sg13_lv_nmos w=0.5u l=10u
XNA1_4 na1_3 ca1 na1_4 vss sg13_lv_nmos w=0.5u l=10u
XNA1_5 na1_4 ca1 na1_5 vss sg13_lv_nmos w=0.5u l=10u
XNA1_6 na1_5 ca1 na1_6 vss sg13_lv_nmos w=0.5u l=10u
XNA1_7 na1_6 ca1 na1_7 vss sg13_lv_nmos w=0.5u l=10u
XNA1_8 na1_7 ca1 na1_8 vss sg13_lv_nmos w=0.5u l=10u
XNA1_9 na1_8 ca1 na1_9 vss sg13_lv_nmos w=0.5u l=10u
XNA1_10 na1_9 ca1 na1_10 vss sg13_lv_nmos w=0.5u l=10u
XNA1_11 na1_10 ca1 na1_11 vss sg13_lv_nmos w=0.5u l=10u
XNA1_12 na1_11 ca1 na1_12 vss sg13_lv_nmos w=0.5u l=10u
XNA1_13 na1_12 ca1 na1_13 vss sg13_lv_nmos w=0.5u l=10u
XNA1_14 na1_13 ca1 na1_14 vss sg13_lv_nmos w=0.5u l=10u
XNA1_15 na1_14 ca1 na1_15 vss sg13_lv_nmos w=0.5u l=10u
XNA1_16 na1_15 ca1 vss vss sg13_lv_nmos w=0.5u l=10u
XNB1_1 g1 ca1 nb1_1 vss sg13_lv_nmos w=0.5u l=10u
XNB1_2 nb1_1 ca1 nb1_2 vss sg13_lv_nmos w=0.5u l=10u
XNB1_3 nb1_2 ca1 nb1_3 vss sg13_lv_nmos w=0.5u l=10u
XNB1_4 nb1_3 ca1 nb1_4 vss sg13_lv_nmos w=0.5u l=10u
XNB1_5 nb1_4 ca1 nb1_5 vss sg13_lv_nmos w=0.5u l=10u
XNB1_6 nb1_5 ca1 nb1_6 vss sg13_lv_nmos w=0.5u l=10u
XNB1_7 nb1_6 ca1 nb1_7 vss sg13_lv_nmos w=0.5u l=10u
XNB1_8 nb1_7 ca1 nb1_8 vss sg13_lv_nmos w=0.5u l=10u
XNB1_9 nb1_8 ca1 nb1_9 vss sg13_lv_nmos w=0.5u l=10u
XNB1_10 nb1_9 ca1 nb1_10 vss sg13_lv_nmos w=0.5u l=10u
XNB1_11 nb1_10 ca1 nb1_11 vss sg13_lv_nmos w=0.5u l=10u
XNB1_12 nb1_11 ca1 nb1_12 vss sg13_lv_nmos w=0.5u l=10u
XNB1_13 nb1_12 ca1 nb1_13 vss sg13_lv_nmos w=0.5u l=10u
XNB1_14 nb1_13 ca1 nb1_14 vss sg13_lv_nmos w=0.5u l=10u
XNB1_15 nb1_14 ca1 nb1_15 vss sg13_lv_nmos w=0.5u l=10u
XNB1_16 nb1_15 ca1 vss vss sg13_lv_nmos w=0.5u l=10u

* chain 2
XNC2_1 nd2 vbl nc2_1 vss sg13_lv_nmos w=0.5u l=0.5u
XNC2_2 nc2_1 vbl nc2_2 vss sg13_lv_nmos w=0.5u l=0.5u
XNC2_3 nc2_2 vbl nc2_3 vss sg13_lv_nmos w=0.5u l=0.5u
XNC2_4 nc2_3 vbl nc2_4 vss sg13_lv_nmos w=0.5u l=0.5u
XNC2_5 nc2_4 vbl nc2_5 vss sg13_lv_nmos w=0.5u l=0.5u
XNC2_6 nc2_5 vbl nc2_6 vss sg13_lv_nmos w=0.5u l=0.5u
XNC2_7 nc2_6 vbl nc2_7 vss sg13_lv_nmos w=0.5u l=0.5u
XNC2_8 nc2_7 vbl in2 vss sg13_lv_nmos w=0.5u l=0.5u
XS2_1 in2 nd2 s2_1 vss sg13_lv_nmos w=3u l=0.5u
XS2_2 s2_1 nd2 s2_2 vss sg13_lv_nmos w=3u l=0.5u
XS2_3 s2_2 nd2 s2_3 vss sg13_lv_nmos w=3u l=0.5u
XS2_4 s2_3 nd2 s2_4 vss sg13_lv_nmos w=3u l=0.5u
XS2_5 s2_4 nd2 s2_5 vss sg13_lv_nmos w=3u l=0.5u
XS2_6 s2_5 nd2 s2_6 vss sg13_lv_nmos w=3u l=0.5u
XS2_7 s2_6 nd2 s2_7 vss sg13_lv_nmos w=3u l=0.5u
XS2_8 s2_7 nd2 s2_8 vss sg13_lv_nmos w=3u l=0.5u
XS2_9 s2_8 nd2 s2_9 vss sg13_lv_nmos w=3u l=0.5u
XS2_10 s2_9 nd2 s2_10 vss sg13_lv_nmos w=3u l=0.5u
XS2_11 s2_10 nd2 s2_11 vss sg13_lv_nmos w=3u l=0.5u
XS2_12 s2_11 nd2 s2_12 vss sg13_lv_nmos w=3u l=0.5u
XS2_13 s2_12 nd2 s2_13 vss sg13_lv_nmos w=3u l=0.5u
XS2_14 s2_13 nd2 s2_14 vss sg13_lv_nmos w=3u l=0.5u
XS2_15 s2_14 nd2 s2_15 vss sg13_lv_nmos w=3u l=0.5u
XS2_16 s2_15 nd2 s2_16 vss sg13_lv_nmos w=3u l=0.5u
XS2_17 s2_16 nd2 s2_17 vss sg13_lv_nmos w=3u l=0.5u
XS2_18 s2_17 nd2 s2_18 vss sg13_lv_nmos w=3u l=0.5u
XS2_19 s2_18 nd2 s2_19 vss sg13_lv_nmos w=3u l=0.5u
XS2_20 s2_19 nd2 s2_20 vss sg13_lv_nmos w=3u l=0.5u
XS2_21 s2_20 nd2 s2_21 vss sg13_lv_nmos w=3u l=0.5u
XS2_22 s2_21 nd2 s2_22 vss sg13_lv_nmos w=3u l=0.5u
XS2_23 s2_22 nd2 s2_23 vss sg13_lv_nmos w=3u l=0.5u
XS2_24 s2_23 nd2 s2_24 vss sg13_lv_nmos w=3u l=0.5u
XS2_25 s2_24 nd2 s2_25 vss sg13_lv_nmos w=3u l=0.5u
XS2_26 s2_25 nd2 s2_26 vss sg13_lv_nmos w=3u l=0.5u
XS2_27 s2_26 nd2 s2_27 vss sg13_lv_nmos w=3u l=0.5u
XS2_28 s2_27 nd2 s2_28 vss sg13_lv_nmos w=3u l=0.5u
XS2_29 s2_28 nd2 s2_29 vss sg13_lv_nmos w=3u l=0.5u
XS2_30 s2_29 nd2 s2_30 vss sg13_lv_nmos w=3u l=0.5u
XS2_31 s2_30 nd2 s2_31 vss sg13_lv_nmos w=3u l=0.5u
XS2_32 s2_31 nd2 s2_32 vss sg13_lv_nmos w=3u l=0.5u
XS2_33 s2_32 nd2 s2_33 vss sg13_lv_nmos w=3u l=0.5u
XS2_34 s2_33 nd2 s2_34 vss sg13_lv_nmos w=3u l=0.5u
XS2_35 s2_34 nd2 s2_35 vss sg13_lv_nmos w=3u l=0.5u
XS2_36 s2_35 nd2 s2_36 vss sg13_lv_nmos w=3u l=0.5u
XS2_37 s2_36 nd2 s2_37 vss sg13_lv_nmos w=3u l=0.5u
XS2_38 s2_37 nd2 s2_38 vss sg13_lv_nmos w=3u l=0.5u
XS2_39 s2_38 nd2 s2_39 vss sg13_lv_nmos w=3u l=0.5u
XS2_40 s2_39 nd2 s2_40 vss sg13_lv_nmos w=3u l=0.5u
XS2_41 s2_40 nd2 s2_41 vss sg13_lv_nmos w=3u l=0.5u
XS2_42 s2_41 nd2 s2_42 vss sg13_lv_nmos w=3u l=0.5u
XS2_43 s2_42 nd2 s2_43 vss sg13_lv_nmos w=3u l=0.5u
XS2_44 s2_43 nd2 s2_44 vss sg13_lv_nmos w=3u l=0.5u
XS2_45 s2_44 nd2 s2_45 vss sg13_lv_nmos w=3u l=0.5u
XS2_46 s2_45 nd2 s2_46 vss sg13_lv_nmos w=3u l=0.5u
XS2_47 s2_46 nd2 s2_47 vss sg13_lv_nmos w=3u l=0.5u
XS2_48 s2_47 nd2 s2_48 vss sg13_lv_nmos w=3u l=0.5u
XS2_49 s2_48 nd2 s2_49 vss sg13_lv_nmos w=3u l=0.5u
XS2_50 s2_49 nd2 s2_50 vss sg13_lv_nmos w=3u l=0.5u
XS2_51 s2_50 nd2 s2_51 vss sg13_lv_nmos w=3u l=0.5u
XS2_52 s2_51 nd2 s2_52 vss sg13_lv_nmos w=3u l=0.5u
XS2_53 s2_52 nd2 s2_53 vss sg13_lv_nmos w=3u l=0.5u
XS2_54 s2_53 nd2 s2_54 vss sg13_lv_nmos w=3u l=0.5u
XS2_55 s2_54 nd2 s2_55 vss sg13_lv_nmos w=3u l=0.5u
XS2_56 s2_55 nd2 s2_56 vss sg13_lv_nmos w=3u l=0.5u
XS2_57 s2_56 nd2 s2_57 vss sg13_lv_nmos w=3u l=0.5u
XS2_58 s2_57 nd2 s2_58 vss sg13_lv_nmos w=3u l=0.5u
XS2_59 s2_58 nd2 s2_59 vss sg13_lv_nmos w=3u l=0.5u
XS2_60 s2_59 nd2 s2_60 vss sg13_lv_nmos w=3u l=0.5u
XS2_61 s2_60 nd2 s2_61 vss sg13_lv_nmos w=3u l=0.5u
XS2_62 s2_61 nd2 s2_62 vss sg13_lv_nmos w=3u l=0.5u
XS2_63 s2_62 nd2 s2_63 vss sg13_lv_nmos w=3u l=0.5u
XS2_64 s2_63 nd2 s2_64 vss sg13_lv_nmos w=3u l=0.5u
XS2_65 s2_64 nd2 s2_65 vss sg13_lv_nmos w=3u l=0.5u
XS2_66 s2_65 nd2 s2_66 vss sg13_lv_nmos w=3u l=0.5u
XS2_67 s2_66 nd2 s2_67 vss sg13_lv_nmos w=3u l=0.5u
XS2_68 s2_67 nd2 s2_68 vss sg13_lv_nmos w=3u l=0.5u
XS2_69 s2_68 nd2 s2_69 vss sg13_lv_nmos w=3u l=0.5u
XS2_70 s2_69 nd2 s2_70 vss sg13_lv_nmos w=3u l=0.5u
XS2_71 s2_70 nd2 s2_71 vss sg13_lv_nmos w=3u l=0.5u
XS2_72 s2_71 nd2 s2_72 vss sg13_lv_nmos w=3u l=0.5u
XS2_73 s2_72 nd2 s2_73 vss sg13_lv_nmos w=3u l=0.5u
XS2_74 s2_73 nd2 s2_74 vss sg13_lv_nmos w=3u l=0.5u
XS2_75 s2_74 nd2 s2_75 vss sg13_lv_nmos w=3u l=0.5u
XS2_76 s2_75 nd2 s2_76 vss sg13_lv_nmos w=3u l=0.5u
XS2_77 s2_76 nd2 s2_77 vss sg13_lv_nmos w=3u l=0.5u
XS2_78 s2_77 nd2 s2_78 vss sg13_lv_nmos w=3u l=0.5u
XS2_79 s2_78 nd2 s2_79 vss sg13_lv_nmos w=3u l=0.5u
XS2_80 s2_79 nd2 s2_80 vss sg13_lv_nmos w=3u l=0.5u
XS2_81 s2_80 nd2 s2_81 vss sg13_lv_nmos w=3u l=0.5u
XS2_82 s2_81 nd2 s2_82 vss sg13_lv_nmos w=3u l=0.5u
XS2_83 s2_82 nd2 s2_83 vss sg13_lv_nmos w=3u l=0.5u
XS2_84 s2_83 nd2 s2_84 vss sg13_lv_nmos w=3u l=0.5u
XS2_85 s2_84 nd2 s2_85 vss sg13_lv_nmos w=3u l=0.5u
XS2_86 s2_85 nd2 s2_86 vss sg13_lv_nmos w=3u l=0.5u
XS2_87 s2_86 nd2 s2_87 vss sg13_lv_nmos w=3u l=0.5u
XS2_88 s2_87 nd2 s2_88 vss sg13_lv_nmos w=3u l=0.5u
XS2_89 s2_88 nd2 s2_89 vss sg13_lv_nmos w=3u l=0.5u
XS2_90 s2_89 nd2 s2_90 vss sg13_lv_nmos w=3u l=0.5u
XS2_91 s2_90 nd2 s2_91 vss sg13_lv_nmos w=3u l=0.5u
XS2_92 s2_91 nd2 s2_92 vss sg13_lv_nmos w=3u l=0.5u
XS2_93 s2_92 nd2 s2_93 vss sg13_lv_nmos w=3u l=0.5u
XS2_94 s2_93 nd2 s2_94 vss sg13_lv_nmos w=3u l=0.5u
XS2_95 s2_94 nd2 s2_95 vss sg13_lv_nmos w=3u l=0.5u
XS2_96 s2_95 nd2 s2_96 vss sg13_lv_nmos w=3u l=0.5u
XS2_97 s2_96 nd2 s2_97 vss sg13_lv_nmos w=3u l=0.5u
XS2_98 s2_97 nd2 s2_98 vss sg13_lv_nmos w=3u l=0.5u
XS2_99 s2_98 nd2 s2_99 vss sg13_lv_nmos w=3u l=0.5u
XS2_100 s2_99 nd2 vss vss sg13_lv_nmos w=3u l=0.5u
XK2_1 c2 nd2 k2_1 vss sg13_lv_nmos w=3u l=0.5u
XK2_2 k2_1 nd2 k2_2 vss sg13_lv_nmos w=3u l=0.5u
XK2_3 k2_2 nd2 k2_3 vss sg13_lv_nmos w=3u l=0.5u
XK2_4 k2_3 nd2 k2_4 vss sg13_lv_nmos w=3u l=0.5u
XK2_5 k2_4 nd2 k2_5 vss sg13_lv_nmos w=3u l=0.5u
XK2_6 k2_5 nd2 k2_6 vss sg13_lv_nmos w=3u l=0.5u
XK2_7 k2_6 nd2 k2_7 vss sg13_lv_nmos w=3u l=0.5u
XK2_8 k2_7 nd2 k2_8 vss sg13_lv_nmos w=3u l=0.5u
XK2_9 k2_8 nd2 k2_9 vss sg13_lv_nmos w=3u l=0.5u
XK2_10 k2_9 nd2 k2_10 vss sg13_lv_nmos w=3u l=0.5u
XK2_11 k2_10 nd2 k2_11 vss sg13_lv_nmos w=3u l=0.5u
XK2_12 k2_11 nd2 k2_12 vss sg13_lv_nmos w=3u l=0.5u
XK2_13 k2_12 nd2 k2_13 vss sg13_lv_nmos w=3u l=0.5u
XK2_14 k2_13 nd2 k2_14 vss sg13_lv_nmos w=3u l=0.5u
XK2_15 k2_14 nd2 k2_15 vss sg13_lv_nmos w=3u l=0.5u
XK2_16 k2_15 nd2 k2_16 vss sg13_lv_nmos w=3u l=0.5u
XK2_17 k2_16 nd2 k2_17 vss sg13_lv_nmos w=3u l=0.5u
XK2_18 k2_17 nd2 k2_18 vss sg13_lv_nmos w=3u l=0.5u
XK2_19 k2_18 nd2 k2_19 vss sg13_lv_nmos w=3u l=0.5u
XK2_20 k2_19 nd2 k2_20 vss sg13_lv_nmos w=3u l=0.5u
XK2_21 k2_20 nd2 k2_21 vss sg13_lv_nmos w=3u l=0.5u
XK2_22 k2_21 nd2 k2_22 vss sg13_lv_nmos w=3u l=0.5u
XK2_23 k2_22 nd2 k2_23 vss sg13_lv_nmos w=3u l=0.5u
XK2_24 k2_23 nd2 k2_24 vss sg13_lv_nmos w=3u l=0.5u
XK2_25 k2_24 nd2 k2_25 vss sg13_lv_nmos w=3u l=0.5u
XK2_26 k2_25 nd2 k2_26 vss sg13_lv_nmos w=3u l=0.5u
XK2_27 k2_26 nd2 k2_27 vss sg13_lv_nmos w=3u l=0.5u
XK2_28 k2_27 nd2 k2_28 vss sg13_lv_nmos w=3u l=0.5u
XK2_29 k2_28 nd2 k2_29 vss sg13_lv_nmos w=3u l=0.5u
XK2_30 k2_29 nd2 k2_30 vss sg13_lv_nmos w=3u l=0.5u
XK2_31 k2_30 nd2 k2_31 vss sg13_lv_nmos w=3u l=0.5u
XK2_32 k2_31 nd2 k2_32 vss sg13_lv_nmos w=3u l=0.5u
XK2_33 k2_32 nd2 k2_33 vss sg13_lv_nmos w=3u l=0.5u
XK2_34 k2_33 nd2 k2_34 vss sg13_lv_nmos w=3u l=0.5u
XK2_35 k2_34 nd2 k2_35 vss sg13_lv_nmos w=3u l=0.5u
XK2_36 k2_35 nd2 k2_36 vss sg13_lv_nmos w=3u l=0.5u
XK2_37 k2_36 nd2 k2_37 vss sg13_lv_nmos w=3u l=0.5u
XK2_38 k2_37 nd2 k2_38 vss sg13_lv_nmos w=3u l=0.5u
XK2_39 k2_38 nd2 k2_39 vss sg13_lv_nmos w=3u l=0.5u
XK2_40 k2_39 nd2 k2_40 vss sg13_lv_nmos w=3u l=0.5u
XK2_41 k2_40 nd2 k2_41 vss sg13_lv_nmos w=3u l=0.5u
XK2_42 k2_41 nd2 k2_42 vss sg13_lv_nmos w=3u l=0.5u
XK2_43 k2_42 nd2 k2_43 vss sg13_lv_nmos w=3u l=0.5u
XK2_44 k2_43 nd2 k2_44 vss sg13_lv_nmos w=3u l=0.5u
XK2_45 k2_44 nd2 k2_45 vss sg13_lv_nmos w=3u l=0.5u
XK2_46 k2_45 nd2 k2_46 vss sg13_lv_nmos w=3u l=0.5u
XK2_47 k2_46 nd2 k2_47 vss sg13_lv_nmos w=3u l=0.5u
XK2_48 k2_47 nd2 k2_48 vss sg13_lv_nmos w=3u l=0.5u
XK2_49 k2_48 nd2 k2_49 vss sg13_lv_nmos w=3u l=0.5u
XK2_50 k2_49 nd2 k2_50 vss sg13_lv_nmos w=3u l=0.5u
XK2_51 k2_50 nd2 k2_51 vss sg13_lv_nmos w=3u l=0.5u
XK2_52 k2_51 nd2 k2_52 vss sg13_lv_nmos w=3u l=0.5u
XK2_53 k2_52 nd2 k2_53 vss sg13_lv_nmos w=3u l=0.5u
XK2_54 k2_53 nd2 k2_54 vss sg13_lv_nmos w=3u l=0.5u
XK2_55 k2_54 nd2 k2_55 vss sg13_lv_nmos w=3u l=0.5u
XK2_56 k2_55 nd2 k2_56 vss sg13_lv_nmos w=3u l=0.5u
XK2_57 k2_56 nd2 k2_57 vss sg13_lv_nmos w=3u l=0.5u
XK2_58 k2_57 nd2 k2_58 vss sg13_lv_nmos w=3u l=0.5u
XK2_59 k2_58 nd2 k2_59 vss sg13_lv_nmos w=3u l=0.5u
XK2_60 k2_59 nd2 k2_60 vss sg13_lv_nmos w=3u l=0.5u
XK2_61 k2_60 nd2 k2_61 vss sg13_lv_nmos w=3u l=0.5u
XK2_62 k2_61 nd2 k2_62 vss sg13_lv_nmos w=3u l=0.5u
XK2_63 k2_62 nd2 k2_63 vss sg13_lv_nmos w=3u l=0.5u
XK2_64 k2_63 nd2 k2_64 vss sg13_lv_nmos w=3u l=0.5u
XK2_65 k2_64 nd2 k2_65 vss sg13_lv_nmos w=3u l=0.5u
XK2_66 k2_65 nd2 k2_66 vss sg13_lv_nmos w=3u l=0.5u
XK2_67 k2_66 nd2 k2_67 vss sg13_lv_nmos w=3u l=0.5u
XK2_68 k2_67 nd2 k2_68 vss sg13_lv_nmos w=3u l=0.5u
XK2_69 k2_68 nd2 k2_69 vss sg13_lv_nmos w=3u l=0.5u
XK2_70 k2_69 nd2 k2_70 vss sg13_lv_nmos w=3u l=0.5u
XK2_71 k2_70 nd2 k2_71 vss sg13_lv_nmos w=3u l=0.5u
XK2_72 k2_71 nd2 k2_72 vss sg13_lv_nmos w=3u l=0.5u
XK2_73 k2_72 nd2 k2_73 vss sg13_lv_nmos w=3u l=0.5u
XK2_74 k2_73 nd2 k2_74 vss sg13_lv_nmos w=3u l=0.5u
XK2_75 k2_74 nd2 k2_75 vss sg13_lv_nmos w=3u l=0.5u
XK2_76 k2_75 nd2 k2_76 vss sg13_lv_nmos w=3u l=0.5u
XK2_77 k2_76 nd2 k2_77 vss sg13_lv_nmos w=3u l=0.5u
XK2_78 k2_77 nd2 k2_78 vss sg13_lv_nmos w=3u l=0.5u
XK2_79 k2_78 nd2 k2_79 vss sg13_lv_nmos w=3u l=0.5u
XK2_80 k2_79 nd2 k2_80 vss sg13_lv_nmos w=3u l=0.5u
XK2_81 k2_80 nd2 k2_81 vss sg13_lv_nmos w=3u l=0.5u
XK2_82 k2_81 nd2 k2_82 vss sg13_lv_nmos w=3u l=0.5u
XK2_83 k2_82 nd2 k2_83 vss sg13_lv_nmos w=3u l=0.5u
XK2_84 k2_83 nd2 k2_84 vss sg13_lv_nmos w=3u l=0.5u
XK2_85 k2_84 nd2 k2_85 vss sg13_lv_nmos w=3u l=0.5u
XK2_86 k2_85 nd2 k2_86 vss sg13_lv_nmos w=3u l=0.5u
XK2_87 k2_86 nd2 k2_87 vss sg13_lv_nmos w=3u l=0.5u
XK2_88 k2_87 nd2 k2_88 vss sg13_lv_nmos w=3u l=0.5u
XK2_89 k2_88 nd2 k2_89 vss sg13_lv_nmos w=3u l=0.5u
XK2_90 k2_89 nd2 k2_90 vss sg13_lv_nmos w=3u l=0.5u
XK2_91 k2_90 nd2 k2_91 vss sg13_lv_nmos w=3u l=0.5u
XK2_92 k2_91 nd2 k2_92 vss sg13_lv_nmos w=3u l=0.5u
XK2_93 k2_92 nd2 k2_93 vss sg13_lv_nmos w=3u l=0.5u
XK2_94 k2_93 nd2 k2_94 vss sg13_lv_nmos w=3u l=0.5u
XK2_95 k2_94 nd2 k2_95 vss sg13_lv_nmos w=3u l=0.5u
XK2_96 k2_95 nd2 k2_96 vss sg13_lv_nmos w=3u l=0.5u
XK2_97 k2_96 nd2 k2_97 vss sg13_lv_nmos w=3u l=0.5u
XK2_98 k2_97 nd2 k2_98 vss sg13_lv_nmos w=3u l=0.5u
XK2_99 k2_98 nd2 k2_99 vss sg13_lv_nmos w=3u l=0.5u
XK2_100 k2_99 nd2 vss vss sg13_lv_nmos w=3u l=0.5u
XNA2_1 ca2 ca2 na2_1 vss sg13_lv_nmos w=0.5u l=10u
XNA2_2 na2_1 ca2 na2_2 vss sg13_lv_nmos w=0.5u l=10u
XNA2_3 na2_2 ca2 na2_3 vss sg13_lv_nmos w=0.5u l=10u
XNA2_4 na2_3 ca2 na2_4 vss sg13_lv_nmos w=0.5u l=10u
XNA2_5 na2_4 ca2 na2_5 vss sg13_lv_nmos w=0.5u l=10u
XNA2_6 na2_5 ca2 na2_6 vss sg13_lv_nmos w=0.5u l=10u
XNA2_7 na2_6 ca2 na2_7 vss sg13_lv_nmos w=0.5u l=10u
XNA2_8 na2_7 ca2 na2_8 vss sg13_lv_nmos w=0.5u l=10u
XNA2_9 na2_8 ca2 na2_9 vss sg13_lv_nmos w=0.5u l=10u
XNA2_10 na2_9 ca2 na2_10 vss sg13_lv_nmos w=0.5u l=10u
XNA2_11 na2_10 ca2 na2_11 vss sg13_lv_nmos w=0.5u l=10u
XNA2_12 na2_11 ca2 na2_12 vss sg13_lv_nmos w=0.5u l=10u
XNA2_13 na2_12 ca2 na2_13 vss sg13_lv_nmos w=0.5u l=10u
XNA2_14 na2_13 ca2 na2_14 vss sg13_lv_nmos w=0.5u l=10u
XNA2_15 na2_14 ca2 na2_15 vss sg13_lv_nmos w=0.5u l=10u
XNA2_16 na2_15 ca2 vss vss sg13_lv_nmos w=0.5u l=10u
XNB2_1 g2 ca2 nb2_1 vss sg13_lv_nmos w=0.5u l=10u
XNB2_2 nb2_1 ca2 nb2_2 vss sg13_lv_nmos w=0.5u l=10u
XNB2_3 nb2_2 ca2 nb2_3 vss sg13_lv_nmos w=0.5u l=10u
XNB2_4 nb2_3 ca2 nb2_4 vss sg13_lv_nmos w=0.5u l=10u
XNB2_5 nb2_4 ca2 nb2_5 vss sg13_lv_nmos w=0.5u l=10u
XNB2_6 nb2_5 ca2 nb2_6 vss sg13_lv_nmos w=0.5u l=10u
XNB2_7 nb2_6 ca2 nb2_7 vss sg13_lv_nmos w=0.5u l=10u
XNB2_8 nb2_7 ca2 nb2_8 vss sg13_lv_nmos w=0.5u l=10u
XNB2_9 nb2_8 ca2 nb2_9 vss sg13_lv_nmos w=0.5u l=10u
XNB2_10 nb2_9 ca2 nb2_10 vss sg13_lv_nmos w=0.5u l=10u
XNB2_11 nb2_10 ca2 nb2_11 vss sg13_lv_nmos w=0.5u l=10u
XNB2_12 nb2_11 ca2 nb2_12 vss sg13_lv_nmos w=0.5u l=10u
XNB2_13 nb2_12 ca2 nb2_13 vss sg13_lv_nmos w=0.5u l=10u
XNB2_14 nb2_13 ca2 nb2_14 vss sg13_lv_nmos w=0.5u l=10u
XNB2_15 nb2_14 ca2 nb2_15 vss sg13_lv_nmos w=0.5u l=10u
XNB2_16 nb2_15 ca2 vss vss sg13_lv_nmos w=0.5u l=10u

* chain 3
XNC3_1 nd3 vbl nc3_1 vss sg13_lv_nmos w=0.5u l=0.5u
XNC3_2 nc3_1 vbl nc3_2 vss sg13_lv_nmos w=0.5u l=0.5u
XNC3_3 nc3_2 vbl nc3_3 vss sg13_lv_nmos w=0.5u l=0.5u
XNC3_4 nc3_3 vbl nc3_4 vss sg13_lv_nmos w=0.5u l=0.5u
XNC3_5 nc3_4 vbl nc3_5 vss sg13_lv_nmos w=0.5u l=0.5u
XNC3_6 nc3_5 vbl nc3_6 vss sg13_lv_nmos w=0.5u l=0.5u
XNC3_7 nc3_6 vbl nc3_7 vss sg13_lv_nmos w=0.5u l=0.5u
XNC3_8 nc3_7 vbl in3 vss sg13_lv_nmos w=0.5u l=0.5u
XS3_1 in3 nd3 s3_1 vss sg13_lv_nmos w=3u l=0.5u
XS3_2 s3_1 nd3 s3_2 vss sg13_lv_nmos w=3u l=0.5u
XS3_3 s3_2 nd3 s3_3 vss sg13_lv_nmos w=3u l=0.5u
XS3_4 s3_3 nd3 s3_4 vss sg13_lv_nmos w=3u l=0.5u
XS3_5 s3_4 nd3 s3_5 vss sg13_lv_nmos w=3u l=0.5u
XS3_6 s3_5 nd3 s3_6 vss sg13_lv_nmos w=3u l=0.5u
XS3_7 s3_6 nd3 s3_7 vss sg13_lv_nmos w=3u l=0.5u
XS3_8 s3_7 nd3 s3_8 vss sg13_lv_nmos w=3u l=0.5u
XS3_9 s3_8 nd3 s3_9 vss sg13_lv_nmos w=3u l=0.5u
XS3_10 s3_9 nd3 s3_10 vss sg13_lv_nmos w=3u l=0.5u
XS3_11 s3_10 nd3 s3_11 vss sg13_lv_nmos w=3u l=0.5u
XS3_12 s3_11 nd3 s3_12 vss sg13_lv_nmos w=3u l=0.5u
XS3_13 s3_12 nd3 s3_13 vss sg13_lv_nmos w=3u l=0.5u
XS3_14 s3_13 nd3 s3_14 vss sg13_lv_nmos w=3u l=0.5u
XS3_15 s3_14 nd3 s3_15 vss sg13_lv_nmos w=3u l=0.5u
XS3_16 s3_15 nd3 s3_16 vss sg13_lv_nmos w=3u l=0.5u
XS3_17 s3_16 nd3 s3_17 vss sg13_lv_nmos w=3u l=0.5u
XS3_18 s3_17 nd3 s3_18 vss sg13_lv_nmos w=3u l=0.5u
XS3_19 s3_18 nd3 s3_19 vss sg13_lv_nmos w=3u l=0.5u
XS3_20 s3_19 nd3 s3_20 vss sg13_lv_nmos w=3u l=0.5u
XS3_21 s3_20 nd3 s3_21 vss sg13_lv_nmos w=3u l=0.5u
XS3_22 s3_21 nd3 s3_22 vss sg13_lv_nmos w=3u l=0.5u
XS3_23 s3_22 nd3 s3_23 vss sg13_lv_nmos w=3u l=0.5u
XS3_24 s3_23 nd3 s3_24 vss sg13_lv_nmos w=3u l=0.5u
XS3_25 s3_24 nd3 s3_25 vss sg13_lv_nmos w=3u l=0.5u
XS3_26 s3_25 nd3 s3_26 vss sg13_lv_nmos w=3u l=0.5u
XS3_27 s3_26 nd3 s3_27 vss sg13_lv_nmos w=3u l=0.5u
XS3_28 s3_27 nd3 s3_28 vss sg13_lv_nmos w=3u l=0.5u
XS3_29 s3_28 nd3 s3_29 vss sg13_lv_nmos w=3u l=0.5u
XS3_30 s3_29 nd3 s3_30 vss sg13_lv_nmos w=3u l=0.5u
XS3_31 s3_30 nd3 s3_31 vss sg13_lv_nmos w=3u l=0.5u
XS3_32 s3_31 nd3 s3_32 vss sg13_lv_nmos w=3u l=0.5u
XS3_33 s3_32 nd3 s3_33 vss sg13_lv_nmos w=3u l=0.5u
XS3_34 s3_33 nd3 s3_34 vss sg13_lv_nmos w=3u l=0.5u
XS3_35 s3_34 nd3 s3_35 vss sg13_lv_nmos w=3u l=0.5u
XS3_36 s3_35 nd3 s3_36 vss sg13_lv_nmos w=3u l=0.5u
XS3_37 s3_36 nd3 s3_37 vss sg13_lv_nmos w=3u l=0.5u
XS3_38 s3_37 nd3 s3_38 vss sg13_lv_nmos w=3u l=0.5u
XS3_39 s3_38 nd3 s3_39 vss sg13_lv_nmos w=3u l=0.5u
XS3_40 s3_39 nd3 s3_40 vss sg13_lv_nmos w=3u l=0.5u
XS3_41 s3_40 nd3 s3_41 vss sg13_lv_nmos w=3u l=0.5u
XS3_42 s3_41 nd3 s3_42 vss sg13_lv_nmos w=3u l=0.5u
XS3_43 s3_42 nd3 s3_43 vss sg13_lv_nmos w=3u l=0.5u
XS3_44 s3_43 nd3 s3_44 vss sg13_lv_nmos w=3u l=0.5u
XS3_45 s3_44 nd3 s3_45 vss sg13_lv_nmos w=3u l=0.5u
XS3_46 s3_45 nd3 s3_46 vss sg13_lv_nmos w=3u l=0.5u
XS3_47 s3_46 nd3 s3_47 vss sg13_lv_nmos w=3u l=0.5u
XS3_48 s3_47 nd3 s3_48 vss sg13_lv_nmos w=3u l=0.5u
XS3_49 s3_48 nd3 s3_49 vss sg13_lv_nmos w=3u l=0.5u
XS3_50 s3_49 nd3 s3_50 vss sg13_lv_nmos w=3u l=0.5u
XS3_51 s3_50 nd3 s3_51 vss sg13_lv_nmos w=3u l=0.5u
XS3_52 s3_51 nd3 s3_52 vss sg13_lv_nmos w=3u l=0.5u
XS3_53 s3_52 nd3 s3_53 vss sg13_lv_nmos w=3u l=0.5u
XS3_54 s3_53 nd3 s3_54 vss sg13_lv_nmos w=3u l=0.5u
XS3_55 s3_54 nd3 s3_55 vss sg13_lv_nmos w=3u l=0.5u
XS3_56 s3_55 nd3 s3_56 vss sg13_lv_nmos w=3u l=0.5u
XS3_57 s3_56 nd3 s3_57 vss sg13_lv_nmos w=3u l=0.5u
XS3_58 s3_57 nd3 s3_58 vss sg13_lv_nmos w=3u l=0.5u
XS3_59 s3_58 nd3 s3_59 vss sg13_lv_nmos w=3u l=0.5u
XS3_60 s3_59 nd3 s3_60 vss sg13_lv_nmos w=3u l=0.5u
XS3_61 s3_60 nd3 s3_61 vss sg13_lv_nmos w=3u l=0.5u
XS3_62 s3_61 nd3 s3_62 vss sg13_lv_nmos w=3u l=0.5u
XS3_63 s3_62 nd3 s3_63 vss sg13_lv_nmos w=3u l=0.5u
XS3_64 s3_63 nd3 s3_64 vss sg13_lv_nmos w=3u l=0.5u
XS3_65 s3_64 nd3 s3_65 vss sg13_lv_nmos w=3u l=0.5u
XS3_66 s3_65 nd3 s3_66 vss sg13_lv_nmos w=3u l=0.5u
XS3_67 s3_66 nd3 s3_67 vss sg13_lv_nmos w=3u l=0.5u
XS3_68 s3_67 nd3 s3_68 vss sg13_lv_nmos w=3u l=0.5u
XS3_69 s3_68 nd3 s3_69 vss sg13_lv_nmos w=3u l=0.5u
XS3_70 s3_69 nd3 s3_70 vss sg13_lv_nmos w=3u l=0.5u
XS3_71 s3_70 nd3 s3_71 vss sg13_lv_nmos w=3u l=0.5u
XS3_72 s3_71 nd3 s3_72 vss sg13_lv_nmos w=3u l=0.5u
XS3_73 s3_72 nd3 s3_73 vss sg13_lv_nmos w=3u l=0.5u
XS3_74 s3_73 nd3 s3_74 vss sg13_lv_nmos w=3u l=0.5u
XS3_75 s3_74 nd3 s3_75 vss sg13_lv_nmos w=3u l=0.5u
XS3_76 s3_75 nd3 s3_76 vss sg13_lv_nmos w=3u l=0.5u
XS3_77 s3_76 nd3 s3_77 vss sg13_lv_nmos w=3u l=0.5u
XS3_78 s3_77 nd3 s3_78 vss sg13_lv_nmos w=3u l=0.5u
XS3_79 s3_78 nd3 s3_79 vss sg13_lv_nmos w=3u l=0.5u
XS3_80 s3_79 nd3 s3_80 vss sg13_lv_nmos w=3u l=0.5u
XS3_81 s3_80 nd3 s3_81 vss sg13_lv_nmos w=3u l=0.5u
XS3_82 s3_81 nd3 s3_82 vss sg13_lv_nmos w=3u l=0.5u
XS3_83 s3_82 nd3 s3_83 vss sg13_lv_nmos w=3u l=0.5u
XS3_84 s3_83 nd3 s3_84 vss sg13_lv_nmos w=3u l=0.5u
XS3_85 s3_84 nd3 s3_85 vss sg13_lv_nmos w=3u l=0.5u
XS3_86 s3_85 nd3 s3_86 vss sg13_lv_nmos w=3u l=0.5u
XS3_87 s3_86 nd3 s3_87 vss sg13_lv_nmos w=3u l=0.5u
XS3_88 s3_87 nd3 s3_88 vss sg13_lv_nmos w=3u l=0.5u
XS3_89 s3_88 nd3 s3_89 vss sg13_lv_nmos w=3u l=0.5u
XS3_90 s3_89 nd3 s3_90 vss sg13_lv_nmos w=3u l=0.5u
XS3_91 s3_90 nd3 s3_91 vss sg13_lv_nmos w=3u l=0.5u
XS3_92 s3_91 nd3 s3_92 vss sg13_lv_nmos w=3u l=0.5u
XS3_93 s3_92 nd3 s3_93 vss sg13_lv_nmos w=3u l=0.5u
XS3_94 s3_93 nd3 s3_94 vss sg13_lv_nmos w=3u l=0.5u
XS3_95 s3_94 nd3 s3_95 vss sg13_lv_nmos w=3u l=0.5u
XS3_96 s3_95 nd3 s3_96 vss sg13_lv_nmos w=3u l=0.5u
XS3_97 s3_96 nd3 s3_97 vss sg13_lv_nmos w=3u l=0.5u
XS3_98 s3_97 nd3 s3_98 vss sg13_lv_nmos w=3u l=0.5u
XS3_99 s3_98 nd3 s3_99 vss sg13_lv_nmos w=3u l=0.5u
XS3_100 s3_99 nd3 vss vss sg13_lv_nmos w=3u l=0.5u
XK3_1 c3 nd3 k3_1 vss sg13_lv_nmos w=3u l=0.5u
XK3_2 k3_1 nd3 k3_2 vss sg13_lv_nmos w=3u l=0.5u
XK3_3 k3_2 nd3 k3_3 vss sg13_lv_nmos w=3u l=0.5u
XK3_4 k3_3 nd3 k3_4 vss sg13_lv_nmos w=3u l=0.5u
XK3_5 k3_4 nd3 k3_5 vss sg13_lv_nmos w=3u l=0.5u
XK3_6 k3_5 nd3 k3_6 vss sg13_lv_nmos w=3u l=0.5u
XK3_7 k3_6 nd3 k3_7 vss sg13_lv_nmos w=3u l=0.5u
XK3_8 k3_7 nd3 k3_8 vss sg13_lv_nmos w=3u l=0.5u
XK3_9 k3_8 nd3 k3_9 vss sg13_lv_nmos w=3u l=0.5u
XK3_10 k3_9 nd3 k3_10 vss sg13_lv_nmos w=3u l=0.5u
XK3_11 k3_10 nd3 k3_11 vss sg13_lv_nmos w=3u l=0.5u
XK3_12 k3_11 nd3 k3_12 vss sg13_lv_nmos w=3u l=0.5u
XK3_13 k3_12 nd3 k3_13 vss sg13_lv_nmos w=3u l=0.5u
XK3_14 k3_13 nd3 k3_14 vss sg13_lv_nmos w=3u l=0.5u
XK3_15 k3_14 nd3 k3_15 vss sg13_lv_nmos w=3u l=0.5u
XK3_16 k3_15 nd3 k3_16 vss sg13_lv_nmos w=3u l=0.5u
XK3_17 k3_16 nd3 k3_17 vss sg13_lv_nmos w=3u l=0.5u
XK3_18 k3_17 nd3 k3_18 vss sg13_lv_nmos w=3u l=0.5u
XK3_19 k3_18 nd3 k3_19 vss sg13_lv_nmos w=3u l=0.5u
XK3_20 k3_19 nd3 k3_20 vss sg13_lv_nmos w=3u l=0.5u
XK3_21 k3_20 nd3 k3_21 vss sg13_lv_nmos w=3u l=0.5u
XK3_22 k3_21 nd3 k3_22 vss sg13_lv_nmos w=3u l=0.5u
XK3_23 k3_22 nd3 k3_23 vss sg13_lv_nmos w=3u l=0.5u
XK3_24 k3_23 nd3 k3_24 vss sg13_lv_nmos w=3u l=0.5u
XK3_25 k3_24 nd3 k3_25 vss sg13_lv_nmos w=3u l=0.5u
XK3_26 k3_25 nd3 k3_26 vss sg13_lv_nmos w=3u l=0.5u
XK3_27 k3_26 nd3 k3_27 vss sg13_lv_nmos w=3u l=0.5u
XK3_28 k3_27 nd3 k3_28 vss sg13_lv_nmos w=3u l=0.5u
XK3_29 k3_28 nd3 k3_29 vss sg13_lv_nmos w=3u l=0.5u
XK3_30 k3_29 nd3 k3_30 vss sg13_lv_nmos w=3u l=0.5u
XK3_31 k3_30 nd3 k3_31 vss sg13_lv_nmos w=3u l=0.5u
XK3_32 k3_31 nd3 k3_32 vss sg13_lv_nmos w=3u l=0.5u
XK3_33 k3_32 nd3 k3_33 vss sg13_lv_nmos w=3u l=0.5u
XK3_34 k3_33 nd3 k3_34 vss sg13_lv_nmos w=3u l=0.5u
XK3_35 k3_34 nd3 k3_35 vss sg13_lv_nmos w=3u l=0.5u
XK3_36 k3_35 nd3 k3_36 vss sg13_lv_nmos w=3u l=0.5u
XK3_37 k3_36 nd3 k3_37 vss sg13_lv_nmos w=3u l=0.5u
XK3_38 k3_37 nd3 k3_38 vss sg13_lv_nmos w=3u l=0.5u
XK3_39 k3_38 nd3 k3_39 vss sg13_lv_nmos w=3u l=0.5u
XK3_40 k3_39 nd3 k3_40 vss sg13_lv_nmos w=3u l=0.5u
XK3_41 k3_40 nd3 k3_41 vss sg13_lv_nmos w=3u l=0.5u
XK3_42 k3_41 nd3 k3_42 vss sg13_lv_nmos w=3u l=0.5u
XK3_43 k3_42 nd3 k3_43 vss sg13_lv_nmos w=3u l=0.5u
XK3_44 k3_43 nd3 k3_44 vss sg13_lv_nmos w=3u l=0.5u
XK3_45 k3_44 nd3 k3_45 vss sg13_lv_nmos w=3u l=0.5u
XK3_46 k3_45 nd3 k3_46 vss sg13_lv_nmos w=3u l=0.5u
XK3_47 k3_46 nd3 k3_47 vss sg13_lv_nmos w=3u l=0.5u
XK3_48 k3_47 nd3 k3_48 vss sg13_lv_nmos w=3u l=0.5u
XK3_49 k3_48 nd3 k3_49 vss sg13_lv_nmos w=3u l=0.5u
XK3_50 k3_49 nd3 k3_50 vss sg13_lv_nmos w=3u l=0.5u
XK3_51 k3_50 nd3 k3_51 vss sg13_lv_nmos w=3u l=0.5u
XK3_52 k3_51 nd3 k3_52 vss sg13_lv_nmos w=3u l=0.5u
XK3_53 k3_52 nd3 k3_53 vss sg13_lv_nmos w=3u l=0.5u
XK3_54 k3_53 nd3 k3_54 vss sg13_lv_nmos w=3u l=0.5u
XK3_55 k3_54 nd3 k3_55 vss sg13_lv_nmos w=3u l=0.5u
XK3_56 k3_55 nd3 k3_56 vss sg13_lv_nmos w=3u l=0.5u
XK3_57 k3_56 nd3 k3_57 vss sg13_lv_nmos w=3u l=0.5u
XK3_58 k3_57 nd3 k3_58 vss sg13_lv_nmos w=3u l=0.5u
XK3_59 k3_58 nd3 k3_59 vss sg13_lv_nmos w=3u l=0.5u
XK3_60 k3_59 nd3 k3_60 vss sg13_lv_nmos w=3u l=0.5u
XK3_61 k3_60 nd3 k3_61 vss sg13_lv_nmos w=3u l=0.5u
XK3_62 k3_61 nd3 k3_62 vss sg13_lv_nmos w=3u l=0.5u
XK3_63 k3_62 nd3 k3_63 vss sg13_lv_nmos w=3u l=0.5u
XK3_64 k3_63 nd3 k3_64 vss sg13_lv_nmos w=3u l=0.5u
XK3_65 k3_64 nd3 k3_65 vss sg13_lv_nmos w=3u l=0.5u
XK3_66 k3_65 nd3 k3_66 vss sg13_lv_nmos w=3u l=0.5u
XK3_67 k3_66 nd3 k3_67 vss sg13_lv_nmos w=3u l=0.5u
XK3_68 k3_67 nd3 k3_68 vss sg13_lv_nmos w=3u l=0.5u
XK3_69 k3_68 nd3 k3_69 vss sg13_lv_nmos w=3u l=0.5u
XK3_70 k3_69 nd3 k3_70 vss sg13_lv_nmos w=3u l=0.5u
XK3_71 k3_70 nd3 k3_71 vss sg13_lv_nmos w=3u l=0.5u
XK3_72 k3_71 nd3 k3_72 vss sg13_lv_nmos w=3u l=0.5u
XK3_73 k3_72 nd3 k3_73 vss sg13_lv_nmos w=3u l=0.5u
XK3_74 k3_73 nd3 k3_74 vss sg13_lv_nmos w=3u l=0.5u
XK3_75 k3_74 nd3 k3_75 vss sg13_lv_nmos w=3u l=0.5u
XK3_76 k3_75 nd3 k3_76 vss sg13_lv_nmos w=3u l=0.5u
XK3_77 k3_76 nd3 k3_77 vss sg13_lv_nmos w=3u l=0.5u
XK3_78 k3_77 nd3 k3_78 vss sg13_lv_nmos w=3u l=0.5u
XK3_79 k3_78 nd3 k3_79 vss sg13_lv_nmos w=3u l=0.5u
XK3_80 k3_79 nd3 k3_80 vss sg13_lv_nmos w=3u l=0.5u
XK3_81 k3_80 nd3 k3_81 vss sg13_lv_nmos w=3u l=0.5u
XK3_82 k3_81 nd3 k3_82 vss sg13_lv_nmos w=3u l=0.5u
XK3_83 k3_82 nd3 k3_83 vss sg13_lv_nmos w=3u l=0.5u
XK3_84 k3_83 nd3 k3_84 vss sg13_lv_nmos w=3u l=0.5u
XK3_85 k3_84 nd3 k3_85 vss sg13_lv_nmos w=3u l=0.5u
XK3_86 k3_85 nd3 k3_86 vss sg13_lv_nmos w=3u l=0.5u
XK3_87 k3_86 nd3 k3_87 vss sg13_lv_nmos w=3u l=0.5u
XK3_88 k3_87 nd3 k3_88 vss sg13_lv_nmos w=3u l=0.5u
XK3_89 k3_88 nd3 k3_89 vss sg13_lv_nmos w=3u l=0.5u
XK3_90 k3_89 nd3 k3_90 vss sg13_lv_nmos w=3u l=0.5u
XK3_91 k3_90 nd3 k3_91 vss sg13_lv_nmos w=3u l=0.5u
XK3_92 k3_91 nd3 k3_92 vss sg13_lv_nmos w=3u l=0.5u
XK3_93 k3_92 nd3 k3_93 vss sg13_lv_nmos w=3u l=0.5u
XK3_94 k3_93 nd3 k3_94 vss sg13_lv_nmos w=3u l=0.5u
XK3_95 k3_94 nd3 k3_95 vss sg13_lv_nmos w=3u l=0.5u
XK3_96 k3_95 nd3 k3_96 vss sg13_lv_nmos w=3u l=0.5u
XK3_97 k3_96 nd3 k3_97 vss sg13_lv_nmos w=3u l=0.5u
XK3_98 k3_97 nd3 k3_98 vss sg13_lv_nmos w=3u l=0.5u
XK3_99 k3_98 nd3 k3_99 vss sg13_lv_nmos w=3u l=0.5u
XK3_100 k3_99 nd3 vss vss sg13_lv_nmos w=3u l=0.5u
XNA3_1 ca3 ca3 na3_1 vss sg13_lv_nmos w=0.5u l=10u
XNA3_2 na3_1 ca3 na3_2 vss sg13_lv_nmos w=0.5u l=10u
XNA3_3 na3_2 ca3 na3_3 vss sg13_lv_nmos w=0.5u l=10u
XNA3_4 na3_3 ca3 na3_4 vss sg13_lv_nmos w=0.5u l=10u
XNA3_5 na3_4 ca3 na3_5 vss sg13_lv_nmos w=0.5u l=10u
XNA3_6 na3_5 ca3 na3_6 vss sg13_lv_nmos w=0.5u l=10u
XNA3_7 na3_6 ca3 na3_7 vss sg13_lv_nmos w=0.5u l=10u
XNA3_8 na3_7 ca3 na3_8 vss sg13_lv_nmos w=0.5u l=10u
XNA3_9 na3_8 ca3 na3_9 vss sg13_lv_nmos w=0.5u l=10u
XNA3_10 na3_9 ca3 na3_10 vss sg13_lv_nmos w=0.5u l=10u
XNA3_11 na3_10 ca3 na3_11 vss sg13_lv_nmos w=0.5u l=10u
XNA3_12 na3_11 ca3 na3_12 vss sg13_lv_nmos w=0.5u l=10u
XNA3_13 na3_12 ca3 na3_13 vss sg13_lv_nmos w=0.5u l=10u
XNA3_14 na3_13 ca3 na3_14 vss sg13_lv_nmos w=0.5u l=10u
XNA3_15 na3_14 ca3 na3_15 vss sg13_lv_nmos w=0.5u l=10u
XNA3_16 na3_15 ca3 vss vss sg13_lv_nmos w=0.5u l=10u
XNB3_1 g3 ca3 nb3_1 vss sg13_lv_nmos w=0.5u l=10u
XNB3_2 nb3_1 ca3 nb3_2 vss sg13_lv_nmos w=0.5u l=10u
XNB3_3 nb3_2 ca3 nb3_3 vss sg13_lv_nmos w=0.5u l=10u
XNB3_4 nb3_3 ca3 nb3_4 vss sg13_lv_nmos w=0.5u l=10u
XNB3_5 nb3_4 ca3 nb3_5 vss sg13_lv_nmos w=0.5u l=10u
XNB3_6 nb3_5 ca3 nb3_6 vss sg13_lv_nmos w=0.5u l=10u
XNB3_7 nb3_6 ca3 nb3_7 vss sg13_lv_nmos w=0.5u l=10u
XNB3_8 nb3_7 ca3 nb3_8 vss sg13_lv_nmos w=0.5u l=10u
XNB3_9 nb3_8 ca3 nb3_9 vss sg13_lv_nmos w=0.5u l=10u
XNB3_10 nb3_9 ca3 nb3_10 vss sg13_lv_nmos w=0.5u l=10u
XNB3_11 nb3_10 ca3 nb3_11 vss sg13_lv_nmos w=0.5u l=10u
XNB3_12 nb3_11 ca3 nb3_12 vss sg13_lv_nmos w=0.5u l=10u
XNB3_13 nb3_12 ca3 nb3_13 vss sg13_lv_nmos w=0.5u l=10u
XNB3_14 nb3_13 ca3 nb3_14 vss sg13_lv_nmos w=0.5u l=10u
XNB3_15 nb3_14 ca3 nb3_15 vss sg13_lv_nmos w=0.5u l=10u
XNB3_16 nb3_15 ca3 vss vss sg13_lv_nmos w=0.5u l=10u
.ends tails
