* DTMOS OTA: I(out) = T*tanh((v(inp) - v(inn))/2nUT), flowing out of out
.subckt ota inp inn tail out hi lo vss

* Every switch is a single 1 um finger. An off switch's gate sits at vdd,
* and its overlap tunnels about 2 pA per um of width at fast_hot into the
* floating source of the deselected pair, which lets it out into x through
* the well of the device on x, so the switches are kept narrow. The length
* is 0.65 um rather than 0.5 so that the gate via and the rising well strip
* of a one-finger row keep the Metal2 spacing.

* LOW-RANGE PAIR, SELECTED WITH HI LOW
* 4/10 keeps V_SG under 300 mV at 8 nA at ss, 0 C. The drain switches have
* their wells on the pair side.
XPL1 dl1 inp sl inp sg13_lv_pmos w=4u l=10u ng=2
XPL2 dl2 inn sl inn sg13_lv_pmos w=4u l=10u ng=2
XTL sl hi tail tail sg13_lv_pmos w=1u l=0.65u
XDL1 n1 hi dl1 dl1 sg13_lv_pmos w=1u l=0.65u
XDL2 out hi dl2 dl2 sg13_lv_pmos w=1u l=0.65u

* A deselected pair keeps its drains at its own source, so that neither
* device has any V_SD. Left floating, the device on x conducts at V_SG = 0
* and passes current from x to n1 at fast_hot.
XHL1 dl1 lo sl sl sg13_lv_pmos w=1u l=0.65u
XHL2 dl2 lo sl sl sg13_lv_pmos w=1u l=0.65u

* HIGH-RANGE PAIR, SELECTED WITH HI HIGH
* W/L 5 keeps V_SG near 0.29 V at 81 nA at ss, 0 C.
XPH1 dh1 inp sh inp sg13_lv_pmos w=10u l=2u ng=4
XPH2 dh2 inn sh inn sg13_lv_pmos w=10u l=2u ng=4
XTH sh lo tail tail sg13_lv_pmos w=1u l=0.65u
XDH1 n1 lo dh1 dh1 sg13_lv_pmos w=1u l=0.65u
XDH2 out lo dh2 dh2 sg13_lv_pmos w=1u l=0.65u
XHH1 dh1 hi sh sh sg13_lv_pmos w=1u l=0.65u
XHH2 dh2 hi sh sh sg13_lv_pmos w=1u l=0.65u

* NMOS MIRROR LOAD
* Each side is a stack of 102 units of 2.93/0.5 (W/L 1/17, 150 um2), typed
* out by circuit/stack.tcl. The short units keep their threshold up through
* the halo implant, so the load copies 1 to 90 nA within 1.5% at every
* corner and serves both ranges with no switch at its gates.
XD_1 n1 n1 d_1 vss sg13_lv_nmos w=2.93u l=0.5u
XD_2 d_1 n1 d_2 vss sg13_lv_nmos w=2.93u l=0.5u
XD_3 d_2 n1 d_3 vss sg13_lv_nmos w=2.93u l=0.5u
XD_4 d_3 n1 d_4 vss sg13_lv_nmos w=2.93u l=0.5u
XD_5 d_4 n1 d_5 vss sg13_lv_nmos w=2.93u l=0.5u
XD_6 d_5 n1 d_6 vss sg13_lv_nmos w=2.93u l=0.5u
XD_7 d_6 n1 d_7 vss sg13_lv_nmos w=2.93u l=0.5u
XD_8 d_7 n1 d_8 vss sg13_lv_nmos w=2.93u l=0.5u
XD_9 d_8 n1 d_9 vss sg13_lv_nmos w=2.93u l=0.5u
XD_10 d_9 n1 d_10 vss sg13_lv_nmos w=2.93u l=0.5u
XD_11 d_10 n1 d_11 vss sg13_lv_nmos w=2.93u l=0.5u
XD_12 d_11 n1 d_12 vss sg13_lv_nmos w=2.93u l=0.5u
XD_13 d_12 n1 d_13 vss sg13_lv_nmos w=2.93u l=0.5u
XD_14 d_13 n1 d_14 vss sg13_lv_nmos w=2.93u l=0.5u
XD_15 d_14 n1 d_15 vss sg13_lv_nmos w=2.93u l=0.5u
XD_16 d_15 n1 d_16 vss sg13_lv_nmos w=2.93u l=0.5u
XD_17 d_16 n1 d_17 vss sg13_lv_nmos w=2.93u l=0.5u
XD_18 d_17 n1 d_18 vss sg13_lv_nmos w=2.93u l=0.5u
XD_19 d_18 n1 d_19 vss sg13_lv_nmos w=2.93u l=0.5u
XD_20 d_19 n1 d_20 vss sg13_lv_nmos w=2.93u l=0.5u
XD_21 d_20 n1 d_21 vss sg13_lv_nmos w=2.93u l=0.5u
XD_22 d_21 n1 d_22 vss sg13_lv_nmos w=2.93u l=0.5u
XD_23 d_22 n1 d_23 vss sg13_lv_nmos w=2.93u l=0.5u
XD_24 d_23 n1 d_24 vss sg13_lv_nmos w=2.93u l=0.5u
XD_25 d_24 n1 d_25 vss sg13_lv_nmos w=2.93u l=0.5u
XD_26 d_25 n1 d_26 vss sg13_lv_nmos w=2.93u l=0.5u
XD_27 d_26 n1 d_27 vss sg13_lv_nmos w=2.93u l=0.5u
XD_28 d_27 n1 d_28 vss sg13_lv_nmos w=2.93u l=0.5u
XD_29 d_28 n1 d_29 vss sg13_lv_nmos w=2.93u l=0.5u
XD_30 d_29 n1 d_30 vss sg13_lv_nmos w=2.93u l=0.5u
XD_31 d_30 n1 d_31 vss sg13_lv_nmos w=2.93u l=0.5u
XD_32 d_31 n1 d_32 vss sg13_lv_nmos w=2.93u l=0.5u
XD_33 d_32 n1 d_33 vss sg13_lv_nmos w=2.93u l=0.5u
XD_34 d_33 n1 d_34 vss sg13_lv_nmos w=2.93u l=0.5u
XD_35 d_34 n1 d_35 vss sg13_lv_nmos w=2.93u l=0.5u
XD_36 d_35 n1 d_36 vss sg13_lv_nmos w=2.93u l=0.5u
XD_37 d_36 n1 d_37 vss sg13_lv_nmos w=2.93u l=0.5u
XD_38 d_37 n1 d_38 vss sg13_lv_nmos w=2.93u l=0.5u
XD_39 d_38 n1 d_39 vss sg13_lv_nmos w=2.93u l=0.5u
XD_40 d_39 n1 d_40 vss sg13_lv_nmos w=2.93u l=0.5u
XD_41 d_40 n1 d_41 vss sg13_lv_nmos w=2.93u l=0.5u
XD_42 d_41 n1 d_42 vss sg13_lv_nmos w=2.93u l=0.5u
XD_43 d_42 n1 d_43 vss sg13_lv_nmos w=2.93u l=0.5u
XD_44 d_43 n1 d_44 vss sg13_lv_nmos w=2.93u l=0.5u
XD_45 d_44 n1 d_45 vss sg13_lv_nmos w=2.93u l=0.5u
XD_46 d_45 n1 d_46 vss sg13_lv_nmos w=2.93u l=0.5u
XD_47 d_46 n1 d_47 vss sg13_lv_nmos w=2.93u l=0.5u
XD_48 d_47 n1 d_48 vss sg13_lv_nmos w=2.93u l=0.5u
XD_49 d_48 n1 d_49 vss sg13_lv_nmos w=2.93u l=0.5u
XD_50 d_49 n1 d_50 vss sg13_lv_nmos w=2.93u l=0.5u
XD_51 d_50 n1 d_51 vss sg13_lv_nmos w=2.93u l=0.5u
XD_52 d_51 n1 d_52 vss sg13_lv_nmos w=2.93u l=0.5u
XD_53 d_52 n1 d_53 vss sg13_lv_nmos w=2.93u l=0.5u
XD_54 d_53 n1 d_54 vss sg13_lv_nmos w=2.93u l=0.5u
XD_55 d_54 n1 d_55 vss sg13_lv_nmos w=2.93u l=0.5u
XD_56 d_55 n1 d_56 vss sg13_lv_nmos w=2.93u l=0.5u
XD_57 d_56 n1 d_57 vss sg13_lv_nmos w=2.93u l=0.5u
XD_58 d_57 n1 d_58 vss sg13_lv_nmos w=2.93u l=0.5u
XD_59 d_58 n1 d_59 vss sg13_lv_nmos w=2.93u l=0.5u
XD_60 d_59 n1 d_60 vss sg13_lv_nmos w=2.93u l=0.5u
XD_61 d_60 n1 d_61 vss sg13_lv_nmos w=2.93u l=0.5u
XD_62 d_61 n1 d_62 vss sg13_lv_nmos w=2.93u l=0.5u
XD_63 d_62 n1 d_63 vss sg13_lv_nmos w=2.93u l=0.5u
XD_64 d_63 n1 d_64 vss sg13_lv_nmos w=2.93u l=0.5u
XD_65 d_64 n1 d_65 vss sg13_lv_nmos w=2.93u l=0.5u
XD_66 d_65 n1 d_66 vss sg13_lv_nmos w=2.93u l=0.5u
XD_67 d_66 n1 d_67 vss sg13_lv_nmos w=2.93u l=0.5u
XD_68 d_67 n1 d_68 vss sg13_lv_nmos w=2.93u l=0.5u
XD_69 d_68 n1 d_69 vss sg13_lv_nmos w=2.93u l=0.5u
XD_70 d_69 n1 d_70 vss sg13_lv_nmos w=2.93u l=0.5u
XD_71 d_70 n1 d_71 vss sg13_lv_nmos w=2.93u l=0.5u
XD_72 d_71 n1 d_72 vss sg13_lv_nmos w=2.93u l=0.5u
XD_73 d_72 n1 d_73 vss sg13_lv_nmos w=2.93u l=0.5u
XD_74 d_73 n1 d_74 vss sg13_lv_nmos w=2.93u l=0.5u
XD_75 d_74 n1 d_75 vss sg13_lv_nmos w=2.93u l=0.5u
XD_76 d_75 n1 d_76 vss sg13_lv_nmos w=2.93u l=0.5u
XD_77 d_76 n1 d_77 vss sg13_lv_nmos w=2.93u l=0.5u
XD_78 d_77 n1 d_78 vss sg13_lv_nmos w=2.93u l=0.5u
XD_79 d_78 n1 d_79 vss sg13_lv_nmos w=2.93u l=0.5u
XD_80 d_79 n1 d_80 vss sg13_lv_nmos w=2.93u l=0.5u
XD_81 d_80 n1 d_81 vss sg13_lv_nmos w=2.93u l=0.5u
XD_82 d_81 n1 d_82 vss sg13_lv_nmos w=2.93u l=0.5u
XD_83 d_82 n1 d_83 vss sg13_lv_nmos w=2.93u l=0.5u
XD_84 d_83 n1 d_84 vss sg13_lv_nmos w=2.93u l=0.5u
XD_85 d_84 n1 d_85 vss sg13_lv_nmos w=2.93u l=0.5u
XD_86 d_85 n1 d_86 vss sg13_lv_nmos w=2.93u l=0.5u
XD_87 d_86 n1 d_87 vss sg13_lv_nmos w=2.93u l=0.5u
XD_88 d_87 n1 d_88 vss sg13_lv_nmos w=2.93u l=0.5u
XD_89 d_88 n1 d_89 vss sg13_lv_nmos w=2.93u l=0.5u
XD_90 d_89 n1 d_90 vss sg13_lv_nmos w=2.93u l=0.5u
XD_91 d_90 n1 d_91 vss sg13_lv_nmos w=2.93u l=0.5u
XD_92 d_91 n1 d_92 vss sg13_lv_nmos w=2.93u l=0.5u
XD_93 d_92 n1 d_93 vss sg13_lv_nmos w=2.93u l=0.5u
XD_94 d_93 n1 d_94 vss sg13_lv_nmos w=2.93u l=0.5u
XD_95 d_94 n1 d_95 vss sg13_lv_nmos w=2.93u l=0.5u
XD_96 d_95 n1 d_96 vss sg13_lv_nmos w=2.93u l=0.5u
XD_97 d_96 n1 d_97 vss sg13_lv_nmos w=2.93u l=0.5u
XD_98 d_97 n1 d_98 vss sg13_lv_nmos w=2.93u l=0.5u
XD_99 d_98 n1 d_99 vss sg13_lv_nmos w=2.93u l=0.5u
XD_100 d_99 n1 d_100 vss sg13_lv_nmos w=2.93u l=0.5u
XD_101 d_100 n1 d_101 vss sg13_lv_nmos w=2.93u l=0.5u
XD_102 d_101 n1 vss vss sg13_lv_nmos w=2.93u l=0.5u

XC_1 out n1 c_1 vss sg13_lv_nmos w=2.93u l=0.5u
XC_2 c_1 n1 c_2 vss sg13_lv_nmos w=2.93u l=0.5u
XC_3 c_2 n1 c_3 vss sg13_lv_nmos w=2.93u l=0.5u
XC_4 c_3 n1 c_4 vss sg13_lv_nmos w=2.93u l=0.5u
XC_5 c_4 n1 c_5 vss sg13_lv_nmos w=2.93u l=0.5u
XC_6 c_5 n1 c_6 vss sg13_lv_nmos w=2.93u l=0.5u
XC_7 c_6 n1 c_7 vss sg13_lv_nmos w=2.93u l=0.5u
XC_8 c_7 n1 c_8 vss sg13_lv_nmos w=2.93u l=0.5u
XC_9 c_8 n1 c_9 vss sg13_lv_nmos w=2.93u l=0.5u
XC_10 c_9 n1 c_10 vss sg13_lv_nmos w=2.93u l=0.5u
XC_11 c_10 n1 c_11 vss sg13_lv_nmos w=2.93u l=0.5u
XC_12 c_11 n1 c_12 vss sg13_lv_nmos w=2.93u l=0.5u
XC_13 c_12 n1 c_13 vss sg13_lv_nmos w=2.93u l=0.5u
XC_14 c_13 n1 c_14 vss sg13_lv_nmos w=2.93u l=0.5u
XC_15 c_14 n1 c_15 vss sg13_lv_nmos w=2.93u l=0.5u
XC_16 c_15 n1 c_16 vss sg13_lv_nmos w=2.93u l=0.5u
XC_17 c_16 n1 c_17 vss sg13_lv_nmos w=2.93u l=0.5u
XC_18 c_17 n1 c_18 vss sg13_lv_nmos w=2.93u l=0.5u
XC_19 c_18 n1 c_19 vss sg13_lv_nmos w=2.93u l=0.5u
XC_20 c_19 n1 c_20 vss sg13_lv_nmos w=2.93u l=0.5u
XC_21 c_20 n1 c_21 vss sg13_lv_nmos w=2.93u l=0.5u
XC_22 c_21 n1 c_22 vss sg13_lv_nmos w=2.93u l=0.5u
XC_23 c_22 n1 c_23 vss sg13_lv_nmos w=2.93u l=0.5u
XC_24 c_23 n1 c_24 vss sg13_lv_nmos w=2.93u l=0.5u
XC_25 c_24 n1 c_25 vss sg13_lv_nmos w=2.93u l=0.5u
XC_26 c_25 n1 c_26 vss sg13_lv_nmos w=2.93u l=0.5u
XC_27 c_26 n1 c_27 vss sg13_lv_nmos w=2.93u l=0.5u
XC_28 c_27 n1 c_28 vss sg13_lv_nmos w=2.93u l=0.5u
XC_29 c_28 n1 c_29 vss sg13_lv_nmos w=2.93u l=0.5u
XC_30 c_29 n1 c_30 vss sg13_lv_nmos w=2.93u l=0.5u
XC_31 c_30 n1 c_31 vss sg13_lv_nmos w=2.93u l=0.5u
XC_32 c_31 n1 c_32 vss sg13_lv_nmos w=2.93u l=0.5u
XC_33 c_32 n1 c_33 vss sg13_lv_nmos w=2.93u l=0.5u
XC_34 c_33 n1 c_34 vss sg13_lv_nmos w=2.93u l=0.5u
XC_35 c_34 n1 c_35 vss sg13_lv_nmos w=2.93u l=0.5u
XC_36 c_35 n1 c_36 vss sg13_lv_nmos w=2.93u l=0.5u
XC_37 c_36 n1 c_37 vss sg13_lv_nmos w=2.93u l=0.5u
XC_38 c_37 n1 c_38 vss sg13_lv_nmos w=2.93u l=0.5u
XC_39 c_38 n1 c_39 vss sg13_lv_nmos w=2.93u l=0.5u
XC_40 c_39 n1 c_40 vss sg13_lv_nmos w=2.93u l=0.5u
XC_41 c_40 n1 c_41 vss sg13_lv_nmos w=2.93u l=0.5u
XC_42 c_41 n1 c_42 vss sg13_lv_nmos w=2.93u l=0.5u
XC_43 c_42 n1 c_43 vss sg13_lv_nmos w=2.93u l=0.5u
XC_44 c_43 n1 c_44 vss sg13_lv_nmos w=2.93u l=0.5u
XC_45 c_44 n1 c_45 vss sg13_lv_nmos w=2.93u l=0.5u
XC_46 c_45 n1 c_46 vss sg13_lv_nmos w=2.93u l=0.5u
XC_47 c_46 n1 c_47 vss sg13_lv_nmos w=2.93u l=0.5u
XC_48 c_47 n1 c_48 vss sg13_lv_nmos w=2.93u l=0.5u
XC_49 c_48 n1 c_49 vss sg13_lv_nmos w=2.93u l=0.5u
XC_50 c_49 n1 c_50 vss sg13_lv_nmos w=2.93u l=0.5u
XC_51 c_50 n1 c_51 vss sg13_lv_nmos w=2.93u l=0.5u
XC_52 c_51 n1 c_52 vss sg13_lv_nmos w=2.93u l=0.5u
XC_53 c_52 n1 c_53 vss sg13_lv_nmos w=2.93u l=0.5u
XC_54 c_53 n1 c_54 vss sg13_lv_nmos w=2.93u l=0.5u
XC_55 c_54 n1 c_55 vss sg13_lv_nmos w=2.93u l=0.5u
XC_56 c_55 n1 c_56 vss sg13_lv_nmos w=2.93u l=0.5u
XC_57 c_56 n1 c_57 vss sg13_lv_nmos w=2.93u l=0.5u
XC_58 c_57 n1 c_58 vss sg13_lv_nmos w=2.93u l=0.5u
XC_59 c_58 n1 c_59 vss sg13_lv_nmos w=2.93u l=0.5u
XC_60 c_59 n1 c_60 vss sg13_lv_nmos w=2.93u l=0.5u
XC_61 c_60 n1 c_61 vss sg13_lv_nmos w=2.93u l=0.5u
XC_62 c_61 n1 c_62 vss sg13_lv_nmos w=2.93u l=0.5u
XC_63 c_62 n1 c_63 vss sg13_lv_nmos w=2.93u l=0.5u
XC_64 c_63 n1 c_64 vss sg13_lv_nmos w=2.93u l=0.5u
XC_65 c_64 n1 c_65 vss sg13_lv_nmos w=2.93u l=0.5u
XC_66 c_65 n1 c_66 vss sg13_lv_nmos w=2.93u l=0.5u
XC_67 c_66 n1 c_67 vss sg13_lv_nmos w=2.93u l=0.5u
XC_68 c_67 n1 c_68 vss sg13_lv_nmos w=2.93u l=0.5u
XC_69 c_68 n1 c_69 vss sg13_lv_nmos w=2.93u l=0.5u
XC_70 c_69 n1 c_70 vss sg13_lv_nmos w=2.93u l=0.5u
XC_71 c_70 n1 c_71 vss sg13_lv_nmos w=2.93u l=0.5u
XC_72 c_71 n1 c_72 vss sg13_lv_nmos w=2.93u l=0.5u
XC_73 c_72 n1 c_73 vss sg13_lv_nmos w=2.93u l=0.5u
XC_74 c_73 n1 c_74 vss sg13_lv_nmos w=2.93u l=0.5u
XC_75 c_74 n1 c_75 vss sg13_lv_nmos w=2.93u l=0.5u
XC_76 c_75 n1 c_76 vss sg13_lv_nmos w=2.93u l=0.5u
XC_77 c_76 n1 c_77 vss sg13_lv_nmos w=2.93u l=0.5u
XC_78 c_77 n1 c_78 vss sg13_lv_nmos w=2.93u l=0.5u
XC_79 c_78 n1 c_79 vss sg13_lv_nmos w=2.93u l=0.5u
XC_80 c_79 n1 c_80 vss sg13_lv_nmos w=2.93u l=0.5u
XC_81 c_80 n1 c_81 vss sg13_lv_nmos w=2.93u l=0.5u
XC_82 c_81 n1 c_82 vss sg13_lv_nmos w=2.93u l=0.5u
XC_83 c_82 n1 c_83 vss sg13_lv_nmos w=2.93u l=0.5u
XC_84 c_83 n1 c_84 vss sg13_lv_nmos w=2.93u l=0.5u
XC_85 c_84 n1 c_85 vss sg13_lv_nmos w=2.93u l=0.5u
XC_86 c_85 n1 c_86 vss sg13_lv_nmos w=2.93u l=0.5u
XC_87 c_86 n1 c_87 vss sg13_lv_nmos w=2.93u l=0.5u
XC_88 c_87 n1 c_88 vss sg13_lv_nmos w=2.93u l=0.5u
XC_89 c_88 n1 c_89 vss sg13_lv_nmos w=2.93u l=0.5u
XC_90 c_89 n1 c_90 vss sg13_lv_nmos w=2.93u l=0.5u
XC_91 c_90 n1 c_91 vss sg13_lv_nmos w=2.93u l=0.5u
XC_92 c_91 n1 c_92 vss sg13_lv_nmos w=2.93u l=0.5u
XC_93 c_92 n1 c_93 vss sg13_lv_nmos w=2.93u l=0.5u
XC_94 c_93 n1 c_94 vss sg13_lv_nmos w=2.93u l=0.5u
XC_95 c_94 n1 c_95 vss sg13_lv_nmos w=2.93u l=0.5u
XC_96 c_95 n1 c_96 vss sg13_lv_nmos w=2.93u l=0.5u
XC_97 c_96 n1 c_97 vss sg13_lv_nmos w=2.93u l=0.5u
XC_98 c_97 n1 c_98 vss sg13_lv_nmos w=2.93u l=0.5u
XC_99 c_98 n1 c_99 vss sg13_lv_nmos w=2.93u l=0.5u
XC_100 c_99 n1 c_100 vss sg13_lv_nmos w=2.93u l=0.5u
XC_101 c_100 n1 c_101 vss sg13_lv_nmos w=2.93u l=0.5u
XC_102 c_101 n1 vss vss sg13_lv_nmos w=2.93u l=0.5u
.ends ota
