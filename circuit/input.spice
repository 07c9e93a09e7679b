* Low-voltage current input for iin1: pin current I_S + I_in1 copied out of x
.subckt input pin x vbl pb vdd vss

* REGULATION
* The cascode runs at twice the vbl generator's current, so the pin sits
* about UT*ln 8 under vbl.
* 1 nA
XPR nd pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
* sink gate damping, keeps ripple_10k at slow_cold
XCD vss nd vss vss sg13_lv_pmos w=10u l=10u

* COPY DRAIN REGULATION
* A PMOS pair compares c with the pin and drives the gate g2 of the
* cascode that carries the copy from x, so the copy equals the sink at any
* inversion level.
* 1/16, clear of the mirror floor at 2 nA at fast_hot, passes 100 nA at slow_cold
XNX x g2 c vss sg13_lv_nmos w=0.5u l=8u
* 0.5 nA
XPT cs pb vdd vdd sg13_lv_pmos w=2u l=8u
* Each side is two 0.5/8 units in series (1/32), which raises the pair's
* source so that its g2 side keeps 4 UT at 100 nA and slow_cold. Single
* 0.25/8 and 0.3/10 devices lost the loop bench's operating point at
* fast_hot.
XPAA pa pin cs vdd sg13_lv_pmos w=0.5u l=8u
XPAB ca pin pa vdd sg13_lv_pmos w=0.5u l=8u
XPBA pb2 c cs vdd sg13_lv_pmos w=0.5u l=8u
XPBB g2 c pb2 vdd sg13_lv_pmos w=0.5u l=8u

* The cascode current also passes the sink, so an equal source returns it to x.
XPX x pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2

* STACKS
* Typed out by circuit/stack.tcl. The cascode matches the vbl generator's
* 0.5/0.5 units. Sink and copy are 100 units of 3/0.5 (1/17, 150 um2), as
* in the chains: the short units keep their threshold at fast_hot, and the
* area sets the copy ratio's spread. The comparator mirror stays 1/320 in
* 0.5/10 units. Short units in it held c several mV over the pin through
* DIBL at slow_cold, and the long units hold it 3 mV under at fast_hot.
XNC_1 nd vbl nc_1 vss sg13_lv_nmos w=0.5u l=0.5u
XNC_2 nc_1 vbl nc_2 vss sg13_lv_nmos w=0.5u l=0.5u
XNC_3 nc_2 vbl nc_3 vss sg13_lv_nmos w=0.5u l=0.5u
XNC_4 nc_3 vbl nc_4 vss sg13_lv_nmos w=0.5u l=0.5u
XNC_5 nc_4 vbl nc_5 vss sg13_lv_nmos w=0.5u l=0.5u
XNC_6 nc_5 vbl nc_6 vss sg13_lv_nmos w=0.5u l=0.5u
XNC_7 nc_6 vbl nc_7 vss sg13_lv_nmos w=0.5u l=0.5u
XNC_8 nc_7 vbl pin vss sg13_lv_nmos w=0.5u l=0.5u
XS1_1 pin nd s1_1 vss sg13_lv_nmos w=3u l=0.5u
XS1_2 s1_1 nd s1_2 vss sg13_lv_nmos w=3u l=0.5u
XS1_3 s1_2 nd s1_3 vss sg13_lv_nmos w=3u l=0.5u
XS1_4 s1_3 nd s1_4 vss sg13_lv_nmos w=3u l=0.5u
XS1_5 s1_4 nd s1_5 vss sg13_lv_nmos w=3u l=0.5u
XS1_6 s1_5 nd s1_6 vss sg13_lv_nmos w=3u l=0.5u
XS1_7 s1_6 nd s1_7 vss sg13_lv_nmos w=3u l=0.5u
XS1_8 s1_7 nd s1_8 vss sg13_lv_nmos w=3u l=0.5u
XS1_9 s1_8 nd s1_9 vss sg13_lv_nmos w=3u l=0.5u
XS1_10 s1_9 nd s1_10 vss sg13_lv_nmos w=3u l=0.5u
XS1_11 s1_10 nd s1_11 vss sg13_lv_nmos w=3u l=0.5u
XS1_12 s1_11 nd s1_12 vss sg13_lv_nmos w=3u l=0.5u
XS1_13 s1_12 nd s1_13 vss sg13_lv_nmos w=3u l=0.5u
XS1_14 s1_13 nd s1_14 vss sg13_lv_nmos w=3u l=0.5u
XS1_15 s1_14 nd s1_15 vss sg13_lv_nmos w=3u l=0.5u
XS1_16 s1_15 nd s1_16 vss sg13_lv_nmos w=3u l=0.5u
XS1_17 s1_16 nd s1_17 vss sg13_lv_nmos w=3u l=0.5u
XS1_18 s1_17 nd s1_18 vss sg13_lv_nmos w=3u l=0.5u
XS1_19 s1_18 nd s1_19 vss sg13_lv_nmos w=3u l=0.5u
XS1_20 s1_19 nd s1_20 vss sg13_lv_nmos w=3u l=0.5u
XS1_21 s1_20 nd s1_21 vss sg13_lv_nmos w=3u l=0.5u
XS1_22 s1_21 nd s1_22 vss sg13_lv_nmos w=3u l=0.5u
XS1_23 s1_22 nd s1_23 vss sg13_lv_nmos w=3u l=0.5u
XS1_24 s1_23 nd s1_24 vss sg13_lv_nmos w=3u l=0.5u
XS1_25 s1_24 nd s1_25 vss sg13_lv_nmos w=3u l=0.5u
XS1_26 s1_25 nd s1_26 vss sg13_lv_nmos w=3u l=0.5u
XS1_27 s1_26 nd s1_27 vss sg13_lv_nmos w=3u l=0.5u
XS1_28 s1_27 nd s1_28 vss sg13_lv_nmos w=3u l=0.5u
XS1_29 s1_28 nd s1_29 vss sg13_lv_nmos w=3u l=0.5u
XS1_30 s1_29 nd s1_30 vss sg13_lv_nmos w=3u l=0.5u
XS1_31 s1_30 nd s1_31 vss sg13_lv_nmos w=3u l=0.5u
XS1_32 s1_31 nd s1_32 vss sg13_lv_nmos w=3u l=0.5u
XS1_33 s1_32 nd s1_33 vss sg13_lv_nmos w=3u l=0.5u
XS1_34 s1_33 nd s1_34 vss sg13_lv_nmos w=3u l=0.5u
XS1_35 s1_34 nd s1_35 vss sg13_lv_nmos w=3u l=0.5u
XS1_36 s1_35 nd s1_36 vss sg13_lv_nmos w=3u l=0.5u
XS1_37 s1_36 nd s1_37 vss sg13_lv_nmos w=3u l=0.5u
XS1_38 s1_37 nd s1_38 vss sg13_lv_nmos w=3u l=0.5u
XS1_39 s1_38 nd s1_39 vss sg13_lv_nmos w=3u l=0.5u
XS1_40 s1_39 nd s1_40 vss sg13_lv_nmos w=3u l=0.5u
XS1_41 s1_40 nd s1_41 vss sg13_lv_nmos w=3u l=0.5u
XS1_42 s1_41 nd s1_42 vss sg13_lv_nmos w=3u l=0.5u
XS1_43 s1_42 nd s1_43 vss sg13_lv_nmos w=3u l=0.5u
XS1_44 s1_43 nd s1_44 vss sg13_lv_nmos w=3u l=0.5u
XS1_45 s1_44 nd s1_45 vss sg13_lv_nmos w=3u l=0.5u
XS1_46 s1_45 nd s1_46 vss sg13_lv_nmos w=3u l=0.5u
XS1_47 s1_46 nd s1_47 vss sg13_lv_nmos w=3u l=0.5u
XS1_48 s1_47 nd s1_48 vss sg13_lv_nmos w=3u l=0.5u
XS1_49 s1_48 nd s1_49 vss sg13_lv_nmos w=3u l=0.5u
XS1_50 s1_49 nd s1_50 vss sg13_lv_nmos w=3u l=0.5u
XS1_51 s1_50 nd s1_51 vss sg13_lv_nmos w=3u l=0.5u
XS1_52 s1_51 nd s1_52 vss sg13_lv_nmos w=3u l=0.5u
XS1_53 s1_52 nd s1_53 vss sg13_lv_nmos w=3u l=0.5u
XS1_54 s1_53 nd s1_54 vss sg13_lv_nmos w=3u l=0.5u
XS1_55 s1_54 nd s1_55 vss sg13_lv_nmos w=3u l=0.5u
XS1_56 s1_55 nd s1_56 vss sg13_lv_nmos w=3u l=0.5u
XS1_57 s1_56 nd s1_57 vss sg13_lv_nmos w=3u l=0.5u
XS1_58 s1_57 nd s1_58 vss sg13_lv_nmos w=3u l=0.5u
XS1_59 s1_58 nd s1_59 vss sg13_lv_nmos w=3u l=0.5u
XS1_60 s1_59 nd s1_60 vss sg13_lv_nmos w=3u l=0.5u
XS1_61 s1_60 nd s1_61 vss sg13_lv_nmos w=3u l=0.5u
XS1_62 s1_61 nd s1_62 vss sg13_lv_nmos w=3u l=0.5u
XS1_63 s1_62 nd s1_63 vss sg13_lv_nmos w=3u l=0.5u
XS1_64 s1_63 nd s1_64 vss sg13_lv_nmos w=3u l=0.5u
XS1_65 s1_64 nd s1_65 vss sg13_lv_nmos w=3u l=0.5u
XS1_66 s1_65 nd s1_66 vss sg13_lv_nmos w=3u l=0.5u
XS1_67 s1_66 nd s1_67 vss sg13_lv_nmos w=3u l=0.5u
XS1_68 s1_67 nd s1_68 vss sg13_lv_nmos w=3u l=0.5u
XS1_69 s1_68 nd s1_69 vss sg13_lv_nmos w=3u l=0.5u
XS1_70 s1_69 nd s1_70 vss sg13_lv_nmos w=3u l=0.5u
XS1_71 s1_70 nd s1_71 vss sg13_lv_nmos w=3u l=0.5u
XS1_72 s1_71 nd s1_72 vss sg13_lv_nmos w=3u l=0.5u
XS1_73 s1_72 nd s1_73 vss sg13_lv_nmos w=3u l=0.5u
XS1_74 s1_73 nd s1_74 vss sg13_lv_nmos w=3u l=0.5u
XS1_75 s1_74 nd s1_75 vss sg13_lv_nmos w=3u l=0.5u
XS1_76 s1_75 nd s1_76 vss sg13_lv_nmos w=3u l=0.5u
XS1_77 s1_76 nd s1_77 vss sg13_lv_nmos w=3u l=0.5u
XS1_78 s1_77 nd s1_78 vss sg13_lv_nmos w=3u l=0.5u
XS1_79 s1_78 nd s1_79 vss sg13_lv_nmos w=3u l=0.5u
XS1_80 s1_79 nd s1_80 vss sg13_lv_nmos w=3u l=0.5u
XS1_81 s1_80 nd s1_81 vss sg13_lv_nmos w=3u l=0.5u
XS1_82 s1_81 nd s1_82 vss sg13_lv_nmos w=3u l=0.5u
XS1_83 s1_82 nd s1_83 vss sg13_lv_nmos w=3u l=0.5u
XS1_84 s1_83 nd s1_84 vss sg13_lv_nmos w=3u l=0.5u
XS1_85 s1_84 nd s1_85 vss sg13_lv_nmos w=3u l=0.5u
XS1_86 s1_85 nd s1_86 vss sg13_lv_nmos w=3u l=0.5u
XS1_87 s1_86 nd s1_87 vss sg13_lv_nmos w=3u l=0.5u
XS1_88 s1_87 nd s1_88 vss sg13_lv_nmos w=3u l=0.5u
XS1_89 s1_88 nd s1_89 vss sg13_lv_nmos w=3u l=0.5u
XS1_90 s1_89 nd s1_90 vss sg13_lv_nmos w=3u l=0.5u
XS1_91 s1_90 nd s1_91 vss sg13_lv_nmos w=3u l=0.5u
XS1_92 s1_91 nd s1_92 vss sg13_lv_nmos w=3u l=0.5u
XS1_93 s1_92 nd s1_93 vss sg13_lv_nmos w=3u l=0.5u
XS1_94 s1_93 nd s1_94 vss sg13_lv_nmos w=3u l=0.5u
XS1_95 s1_94 nd s1_95 vss sg13_lv_nmos w=3u l=0.5u
XS1_96 s1_95 nd s1_96 vss sg13_lv_nmos w=3u l=0.5u
XS1_97 s1_96 nd s1_97 vss sg13_lv_nmos w=3u l=0.5u
XS1_98 s1_97 nd s1_98 vss sg13_lv_nmos w=3u l=0.5u
XS1_99 s1_98 nd s1_99 vss sg13_lv_nmos w=3u l=0.5u
XS1_100 s1_99 nd vss vss sg13_lv_nmos w=3u l=0.5u
XS2_1 c nd s2_1 vss sg13_lv_nmos w=3u l=0.5u
XS2_2 s2_1 nd s2_2 vss sg13_lv_nmos w=3u l=0.5u
XS2_3 s2_2 nd s2_3 vss sg13_lv_nmos w=3u l=0.5u
XS2_4 s2_3 nd s2_4 vss sg13_lv_nmos w=3u l=0.5u
XS2_5 s2_4 nd s2_5 vss sg13_lv_nmos w=3u l=0.5u
XS2_6 s2_5 nd s2_6 vss sg13_lv_nmos w=3u l=0.5u
XS2_7 s2_6 nd s2_7 vss sg13_lv_nmos w=3u l=0.5u
XS2_8 s2_7 nd s2_8 vss sg13_lv_nmos w=3u l=0.5u
XS2_9 s2_8 nd s2_9 vss sg13_lv_nmos w=3u l=0.5u
XS2_10 s2_9 nd s2_10 vss sg13_lv_nmos w=3u l=0.5u
XS2_11 s2_10 nd s2_11 vss sg13_lv_nmos w=3u l=0.5u
XS2_12 s2_11 nd s2_12 vss sg13_lv_nmos w=3u l=0.5u
XS2_13 s2_12 nd s2_13 vss sg13_lv_nmos w=3u l=0.5u
XS2_14 s2_13 nd s2_14 vss sg13_lv_nmos w=3u l=0.5u
XS2_15 s2_14 nd s2_15 vss sg13_lv_nmos w=3u l=0.5u
XS2_16 s2_15 nd s2_16 vss sg13_lv_nmos w=3u l=0.5u
XS2_17 s2_16 nd s2_17 vss sg13_lv_nmos w=3u l=0.5u
XS2_18 s2_17 nd s2_18 vss sg13_lv_nmos w=3u l=0.5u
XS2_19 s2_18 nd s2_19 vss sg13_lv_nmos w=3u l=0.5u
XS2_20 s2_19 nd s2_20 vss sg13_lv_nmos w=3u l=0.5u
XS2_21 s2_20 nd s2_21 vss sg13_lv_nmos w=3u l=0.5u
XS2_22 s2_21 nd s2_22 vss sg13_lv_nmos w=3u l=0.5u
XS2_23 s2_22 nd s2_23 vss sg13_lv_nmos w=3u l=0.5u
XS2_24 s2_23 nd s2_24 vss sg13_lv_nmos w=3u l=0.5u
XS2_25 s2_24 nd s2_25 vss sg13_lv_nmos w=3u l=0.5u
XS2_26 s2_25 nd s2_26 vss sg13_lv_nmos w=3u l=0.5u
XS2_27 s2_26 nd s2_27 vss sg13_lv_nmos w=3u l=0.5u
XS2_28 s2_27 nd s2_28 vss sg13_lv_nmos w=3u l=0.5u
XS2_29 s2_28 nd s2_29 vss sg13_lv_nmos w=3u l=0.5u
XS2_30 s2_29 nd s2_30 vss sg13_lv_nmos w=3u l=0.5u
XS2_31 s2_30 nd s2_31 vss sg13_lv_nmos w=3u l=0.5u
XS2_32 s2_31 nd s2_32 vss sg13_lv_nmos w=3u l=0.5u
XS2_33 s2_32 nd s2_33 vss sg13_lv_nmos w=3u l=0.5u
XS2_34 s2_33 nd s2_34 vss sg13_lv_nmos w=3u l=0.5u
XS2_35 s2_34 nd s2_35 vss sg13_lv_nmos w=3u l=0.5u
XS2_36 s2_35 nd s2_36 vss sg13_lv_nmos w=3u l=0.5u
XS2_37 s2_36 nd s2_37 vss sg13_lv_nmos w=3u l=0.5u
XS2_38 s2_37 nd s2_38 vss sg13_lv_nmos w=3u l=0.5u
XS2_39 s2_38 nd s2_39 vss sg13_lv_nmos w=3u l=0.5u
XS2_40 s2_39 nd s2_40 vss sg13_lv_nmos w=3u l=0.5u
XS2_41 s2_40 nd s2_41 vss sg13_lv_nmos w=3u l=0.5u
XS2_42 s2_41 nd s2_42 vss sg13_lv_nmos w=3u l=0.5u
XS2_43 s2_42 nd s2_43 vss sg13_lv_nmos w=3u l=0.5u
XS2_44 s2_43 nd s2_44 vss sg13_lv_nmos w=3u l=0.5u
XS2_45 s2_44 nd s2_45 vss sg13_lv_nmos w=3u l=0.5u
XS2_46 s2_45 nd s2_46 vss sg13_lv_nmos w=3u l=0.5u
XS2_47 s2_46 nd s2_47 vss sg13_lv_nmos w=3u l=0.5u
XS2_48 s2_47 nd s2_48 vss sg13_lv_nmos w=3u l=0.5u
XS2_49 s2_48 nd s2_49 vss sg13_lv_nmos w=3u l=0.5u
XS2_50 s2_49 nd s2_50 vss sg13_lv_nmos w=3u l=0.5u
XS2_51 s2_50 nd s2_51 vss sg13_lv_nmos w=3u l=0.5u
XS2_52 s2_51 nd s2_52 vss sg13_lv_nmos w=3u l=0.5u
XS2_53 s2_52 nd s2_53 vss sg13_lv_nmos w=3u l=0.5u
XS2_54 s2_53 nd s2_54 vss sg13_lv_nmos w=3u l=0.5u
XS2_55 s2_54 nd s2_55 vss sg13_lv_nmos w=3u l=0.5u
XS2_56 s2_55 nd s2_56 vss sg13_lv_nmos w=3u l=0.5u
XS2_57 s2_56 nd s2_57 vss sg13_lv_nmos w=3u l=0.5u
XS2_58 s2_57 nd s2_58 vss sg13_lv_nmos w=3u l=0.5u
XS2_59 s2_58 nd s2_59 vss sg13_lv_nmos w=3u l=0.5u
XS2_60 s2_59 nd s2_60 vss sg13_lv_nmos w=3u l=0.5u
XS2_61 s2_60 nd s2_61 vss sg13_lv_nmos w=3u l=0.5u
XS2_62 s2_61 nd s2_62 vss sg13_lv_nmos w=3u l=0.5u
XS2_63 s2_62 nd s2_63 vss sg13_lv_nmos w=3u l=0.5u
XS2_64 s2_63 nd s2_64 vss sg13_lv_nmos w=3u l=0.5u
XS2_65 s2_64 nd s2_65 vss sg13_lv_nmos w=3u l=0.5u
XS2_66 s2_65 nd s2_66 vss sg13_lv_nmos w=3u l=0.5u
XS2_67 s2_66 nd s2_67 vss sg13_lv_nmos w=3u l=0.5u
XS2_68 s2_67 nd s2_68 vss sg13_lv_nmos w=3u l=0.5u
XS2_69 s2_68 nd s2_69 vss sg13_lv_nmos w=3u l=0.5u
XS2_70 s2_69 nd s2_70 vss sg13_lv_nmos w=3u l=0.5u
XS2_71 s2_70 nd s2_71 vss sg13_lv_nmos w=3u l=0.5u
XS2_72 s2_71 nd s2_72 vss sg13_lv_nmos w=3u l=0.5u
XS2_73 s2_72 nd s2_73 vss sg13_lv_nmos w=3u l=0.5u
XS2_74 s2_73 nd s2_74 vss sg13_lv_nmos w=3u l=0.5u
XS2_75 s2_74 nd s2_75 vss sg13_lv_nmos w=3u l=0.5u
XS2_76 s2_75 nd s2_76 vss sg13_lv_nmos w=3u l=0.5u
XS2_77 s2_76 nd s2_77 vss sg13_lv_nmos w=3u l=0.5u
XS2_78 s2_77 nd s2_78 vss sg13_lv_nmos w=3u l=0.5u
XS2_79 s2_78 nd s2_79 vss sg13_lv_nmos w=3u l=0.5u
XS2_80 s2_79 nd s2_80 vss sg13_lv_nmos w=3u l=0.5u
XS2_81 s2_80 nd s2_81 vss sg13_lv_nmos w=3u l=0.5u
XS2_82 s2_81 nd s2_82 vss sg13_lv_nmos w=3u l=0.5u
XS2_83 s2_82 nd s2_83 vss sg13_lv_nmos w=3u l=0.5u
XS2_84 s2_83 nd s2_84 vss sg13_lv_nmos w=3u l=0.5u
XS2_85 s2_84 nd s2_85 vss sg13_lv_nmos w=3u l=0.5u
XS2_86 s2_85 nd s2_86 vss sg13_lv_nmos w=3u l=0.5u
XS2_87 s2_86 nd s2_87 vss sg13_lv_nmos w=3u l=0.5u
XS2_88 s2_87 nd s2_88 vss sg13_lv_nmos w=3u l=0.5u
XS2_89 s2_88 nd s2_89 vss sg13_lv_nmos w=3u l=0.5u
XS2_90 s2_89 nd s2_90 vss sg13_lv_nmos w=3u l=0.5u
XS2_91 s2_90 nd s2_91 vss sg13_lv_nmos w=3u l=0.5u
XS2_92 s2_91 nd s2_92 vss sg13_lv_nmos w=3u l=0.5u
XS2_93 s2_92 nd s2_93 vss sg13_lv_nmos w=3u l=0.5u
XS2_94 s2_93 nd s2_94 vss sg13_lv_nmos w=3u l=0.5u
XS2_95 s2_94 nd s2_95 vss sg13_lv_nmos w=3u l=0.5u
XS2_96 s2_95 nd s2_96 vss sg13_lv_nmos w=3u l=0.5u
XS2_97 s2_96 nd s2_97 vss sg13_lv_nmos w=3u l=0.5u
XS2_98 s2_97 nd s2_98 vss sg13_lv_nmos w=3u l=0.5u
XS2_99 s2_98 nd s2_99 vss sg13_lv_nmos w=3u l=0.5u
XS2_100 s2_99 nd vss vss sg13_lv_nmos w=3u l=0.5u
XNA_1 ca ca na_1 vss sg13_lv_nmos w=0.5u l=10u
XNA_2 na_1 ca na_2 vss sg13_lv_nmos w=0.5u l=10u
XNA_3 na_2 ca na_3 vss sg13_lv_nmos w=0.5u l=10u
XNA_4 na_3 ca na_4 vss sg13_lv_nmos w=0.5u l=10u
XNA_5 na_4 ca na_5 vss sg13_lv_nmos w=0.5u l=10u
XNA_6 na_5 ca na_6 vss sg13_lv_nmos w=0.5u l=10u
XNA_7 na_6 ca na_7 vss sg13_lv_nmos w=0.5u l=10u
XNA_8 na_7 ca na_8 vss sg13_lv_nmos w=0.5u l=10u
XNA_9 na_8 ca na_9 vss sg13_lv_nmos w=0.5u l=10u
XNA_10 na_9 ca na_10 vss sg13_lv_nmos w=0.5u l=10u
XNA_11 na_10 ca na_11 vss sg13_lv_nmos w=0.5u l=10u
XNA_12 na_11 ca na_12 vss sg13_lv_nmos w=0.5u l=10u
XNA_13 na_12 ca na_13 vss sg13_lv_nmos w=0.5u l=10u
XNA_14 na_13 ca na_14 vss sg13_lv_nmos w=0.5u l=10u
XNA_15 na_14 ca na_15 vss sg13_lv_nmos w=0.5u l=10u
XNA_16 na_15 ca vss vss sg13_lv_nmos w=0.5u l=10u
XNB_1 g2 ca nb_1 vss sg13_lv_nmos w=0.5u l=10u
XNB_2 nb_1 ca nb_2 vss sg13_lv_nmos w=0.5u l=10u
XNB_3 nb_2 ca nb_3 vss sg13_lv_nmos w=0.5u l=10u
XNB_4 nb_3 ca nb_4 vss sg13_lv_nmos w=0.5u l=10u
XNB_5 nb_4 ca nb_5 vss sg13_lv_nmos w=0.5u l=10u
XNB_6 nb_5 ca nb_6 vss sg13_lv_nmos w=0.5u l=10u
XNB_7 nb_6 ca nb_7 vss sg13_lv_nmos w=0.5u l=10u
XNB_8 nb_7 ca nb_8 vss sg13_lv_nmos w=0.5u l=10u
XNB_9 nb_8 ca nb_9 vss sg13_lv_nmos w=0.5u l=10u
XNB_10 nb_9 ca nb_10 vss sg13_lv_nmos w=0.5u l=10u
XNB_11 nb_10 ca nb_11 vss sg13_lv_nmos w=0.5u l=10u
XNB_12 nb_11 ca nb_12 vss sg13_lv_nmos w=0.5u l=10u
XNB_13 nb_12 ca nb_13 vss sg13_lv_nmos w=0.5u l=10u
XNB_14 nb_13 ca nb_14 vss sg13_lv_nmos w=0.5u l=10u
XNB_15 nb_14 ca nb_15 vss sg13_lv_nmos w=0.5u l=10u
XNB_16 nb_15 ca vss vss sg13_lv_nmos w=0.5u l=10u
.ends input
