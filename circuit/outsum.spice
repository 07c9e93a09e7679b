* Output summing mirror: returns I_0' - (I_0 + I_sum) out of iout
.subckt outsum sum out vss

* CLASS-A MIRROR
* I_0 stands in sum, so the diode stays on for I_sum down to -0.8 of each
* range's unit current. Diode and copy are stacks of 102 units of 2.93/0.5
* (W/L 1/17, 150 um2), like the OTA loads, so one geometry serves both
* ranges. The copy drain is the 0.3 V output and has no loop of its own.
* Typed out by circuit/stack.tcl.
XD_1 sum sum d_1 vss sg13_lv_nmos w=2.93u l=0.5u
XD_2 d_1 sum d_2 vss sg13_lv_nmos w=2.93u l=0.5u
XD_3 d_2 sum d_3 vss sg13_lv_nmos w=2.93u l=0.5u
XD_4 d_3 sum d_4 vss sg13_lv_nmos w=2.93u l=0.5u
XD_5 d_4 sum d_5 vss sg13_lv_nmos w=2.93u l=0.5u
XD_6 d_5 sum d_6 vss sg13_lv_nmos w=2.93u l=0.5u
XD_7 d_6 sum d_7 vss sg13_lv_nmos w=2.93u l=0.5u
XD_8 d_7 sum d_8 vss sg13_lv_nmos w=2.93u l=0.5u
XD_9 d_8 sum d_9 vss sg13_lv_nmos w=2.93u l=0.5u
XD_10 d_9 sum d_10 vss sg13_lv_nmos w=2.93u l=0.5u
XD_11 d_10 sum d_11 vss sg13_lv_nmos w=2.93u l=0.5u
XD_12 d_11 sum d_12 vss sg13_lv_nmos w=2.93u l=0.5u
XD_13 d_12 sum d_13 vss sg13_lv_nmos w=2.93u l=0.5u
XD_14 d_13 sum d_14 vss sg13_lv_nmos w=2.93u l=0.5u
XD_15 d_14 sum d_15 vss sg13_lv_nmos w=2.93u l=0.5u
XD_16 d_15 sum d_16 vss sg13_lv_nmos w=2.93u l=0.5u
XD_17 d_16 sum d_17 vss sg13_lv_nmos w=2.93u l=0.5u
XD_18 d_17 sum d_18 vss sg13_lv_nmos w=2.93u l=0.5u
XD_19 d_18 sum d_19 vss sg13_lv_nmos w=2.93u l=0.5u
XD_20 d_19 sum d_20 vss sg13_lv_nmos w=2.93u l=0.5u
XD_21 d_20 sum d_21 vss sg13_lv_nmos w=2.93u l=0.5u
XD_22 d_21 sum d_22 vss sg13_lv_nmos w=2.93u l=0.5u
XD_23 d_22 sum d_23 vss sg13_lv_nmos w=2.93u l=0.5u
XD_24 d_23 sum d_24 vss sg13_lv_nmos w=2.93u l=0.5u
XD_25 d_24 sum d_25 vss sg13_lv_nmos w=2.93u l=0.5u
XD_26 d_25 sum d_26 vss sg13_lv_nmos w=2.93u l=0.5u
XD_27 d_26 sum d_27 vss sg13_lv_nmos w=2.93u l=0.5u
XD_28 d_27 sum d_28 vss sg13_lv_nmos w=2.93u l=0.5u
XD_29 d_28 sum d_29 vss sg13_lv_nmos w=2.93u l=0.5u
XD_30 d_29 sum d_30 vss sg13_lv_nmos w=2.93u l=0.5u
XD_31 d_30 sum d_31 vss sg13_lv_nmos w=2.93u l=0.5u
XD_32 d_31 sum d_32 vss sg13_lv_nmos w=2.93u l=0.5u
XD_33 d_32 sum d_33 vss sg13_lv_nmos w=2.93u l=0.5u
XD_34 d_33 sum d_34 vss sg13_lv_nmos w=2.93u l=0.5u
XD_35 d_34 sum d_35 vss sg13_lv_nmos w=2.93u l=0.5u
XD_36 d_35 sum d_36 vss sg13_lv_nmos w=2.93u l=0.5u
XD_37 d_36 sum d_37 vss sg13_lv_nmos w=2.93u l=0.5u
XD_38 d_37 sum d_38 vss sg13_lv_nmos w=2.93u l=0.5u
XD_39 d_38 sum d_39 vss sg13_lv_nmos w=2.93u l=0.5u
XD_40 d_39 sum d_40 vss sg13_lv_nmos w=2.93u l=0.5u
XD_41 d_40 sum d_41 vss sg13_lv_nmos w=2.93u l=0.5u
XD_42 d_41 sum d_42 vss sg13_lv_nmos w=2.93u l=0.5u
XD_43 d_42 sum d_43 vss sg13_lv_nmos w=2.93u l=0.5u
XD_44 d_43 sum d_44 vss sg13_lv_nmos w=2.93u l=0.5u
XD_45 d_44 sum d_45 vss sg13_lv_nmos w=2.93u l=0.5u
XD_46 d_45 sum d_46 vss sg13_lv_nmos w=2.93u l=0.5u
XD_47 d_46 sum d_47 vss sg13_lv_nmos w=2.93u l=0.5u
XD_48 d_47 sum d_48 vss sg13_lv_nmos w=2.93u l=0.5u
XD_49 d_48 sum d_49 vss sg13_lv_nmos w=2.93u l=0.5u
XD_50 d_49 sum d_50 vss sg13_lv_nmos w=2.93u l=0.5u
XD_51 d_50 sum d_51 vss sg13_lv_nmos w=2.93u l=0.5u
XD_52 d_51 sum d_52 vss sg13_lv_nmos w=2.93u l=0.5u
XD_53 d_52 sum d_53 vss sg13_lv_nmos w=2.93u l=0.5u
XD_54 d_53 sum d_54 vss sg13_lv_nmos w=2.93u l=0.5u
XD_55 d_54 sum d_55 vss sg13_lv_nmos w=2.93u l=0.5u
XD_56 d_55 sum d_56 vss sg13_lv_nmos w=2.93u l=0.5u
XD_57 d_56 sum d_57 vss sg13_lv_nmos w=2.93u l=0.5u
XD_58 d_57 sum d_58 vss sg13_lv_nmos w=2.93u l=0.5u
XD_59 d_58 sum d_59 vss sg13_lv_nmos w=2.93u l=0.5u
XD_60 d_59 sum d_60 vss sg13_lv_nmos w=2.93u l=0.5u
XD_61 d_60 sum d_61 vss sg13_lv_nmos w=2.93u l=0.5u
XD_62 d_61 sum d_62 vss sg13_lv_nmos w=2.93u l=0.5u
XD_63 d_62 sum d_63 vss sg13_lv_nmos w=2.93u l=0.5u
XD_64 d_63 sum d_64 vss sg13_lv_nmos w=2.93u l=0.5u
XD_65 d_64 sum d_65 vss sg13_lv_nmos w=2.93u l=0.5u
XD_66 d_65 sum d_66 vss sg13_lv_nmos w=2.93u l=0.5u
XD_67 d_66 sum d_67 vss sg13_lv_nmos w=2.93u l=0.5u
XD_68 d_67 sum d_68 vss sg13_lv_nmos w=2.93u l=0.5u
XD_69 d_68 sum d_69 vss sg13_lv_nmos w=2.93u l=0.5u
XD_70 d_69 sum d_70 vss sg13_lv_nmos w=2.93u l=0.5u
XD_71 d_70 sum d_71 vss sg13_lv_nmos w=2.93u l=0.5u
XD_72 d_71 sum d_72 vss sg13_lv_nmos w=2.93u l=0.5u
XD_73 d_72 sum d_73 vss sg13_lv_nmos w=2.93u l=0.5u
XD_74 d_73 sum d_74 vss sg13_lv_nmos w=2.93u l=0.5u
XD_75 d_74 sum d_75 vss sg13_lv_nmos w=2.93u l=0.5u
XD_76 d_75 sum d_76 vss sg13_lv_nmos w=2.93u l=0.5u
XD_77 d_76 sum d_77 vss sg13_lv_nmos w=2.93u l=0.5u
XD_78 d_77 sum d_78 vss sg13_lv_nmos w=2.93u l=0.5u
XD_79 d_78 sum d_79 vss sg13_lv_nmos w=2.93u l=0.5u
XD_80 d_79 sum d_80 vss sg13_lv_nmos w=2.93u l=0.5u
XD_81 d_80 sum d_81 vss sg13_lv_nmos w=2.93u l=0.5u
XD_82 d_81 sum d_82 vss sg13_lv_nmos w=2.93u l=0.5u
XD_83 d_82 sum d_83 vss sg13_lv_nmos w=2.93u l=0.5u
XD_84 d_83 sum d_84 vss sg13_lv_nmos w=2.93u l=0.5u
XD_85 d_84 sum d_85 vss sg13_lv_nmos w=2.93u l=0.5u
XD_86 d_85 sum d_86 vss sg13_lv_nmos w=2.93u l=0.5u
XD_87 d_86 sum d_87 vss sg13_lv_nmos w=2.93u l=0.5u
XD_88 d_87 sum d_88 vss sg13_lv_nmos w=2.93u l=0.5u
XD_89 d_88 sum d_89 vss sg13_lv_nmos w=2.93u l=0.5u
XD_90 d_89 sum d_90 vss sg13_lv_nmos w=2.93u l=0.5u
XD_91 d_90 sum d_91 vss sg13_lv_nmos w=2.93u l=0.5u
XD_92 d_91 sum d_92 vss sg13_lv_nmos w=2.93u l=0.5u
XD_93 d_92 sum d_93 vss sg13_lv_nmos w=2.93u l=0.5u
XD_94 d_93 sum d_94 vss sg13_lv_nmos w=2.93u l=0.5u
XD_95 d_94 sum d_95 vss sg13_lv_nmos w=2.93u l=0.5u
XD_96 d_95 sum d_96 vss sg13_lv_nmos w=2.93u l=0.5u
XD_97 d_96 sum d_97 vss sg13_lv_nmos w=2.93u l=0.5u
XD_98 d_97 sum d_98 vss sg13_lv_nmos w=2.93u l=0.5u
XD_99 d_98 sum d_99 vss sg13_lv_nmos w=2.93u l=0.5u
XD_100 d_99 sum d_100 vss sg13_lv_nmos w=2.93u l=0.5u
XD_101 d_100 sum d_101 vss sg13_lv_nmos w=2.93u l=0.5u
XD_102 d_101 sum vss vss sg13_lv_nmos w=2.93u l=0.5u

XC_1 out sum c_1 vss sg13_lv_nmos w=2.93u l=0.5u
XC_2 c_1 sum c_2 vss sg13_lv_nmos w=2.93u l=0.5u
XC_3 c_2 sum c_3 vss sg13_lv_nmos w=2.93u l=0.5u
XC_4 c_3 sum c_4 vss sg13_lv_nmos w=2.93u l=0.5u
XC_5 c_4 sum c_5 vss sg13_lv_nmos w=2.93u l=0.5u
XC_6 c_5 sum c_6 vss sg13_lv_nmos w=2.93u l=0.5u
XC_7 c_6 sum c_7 vss sg13_lv_nmos w=2.93u l=0.5u
XC_8 c_7 sum c_8 vss sg13_lv_nmos w=2.93u l=0.5u
XC_9 c_8 sum c_9 vss sg13_lv_nmos w=2.93u l=0.5u
XC_10 c_9 sum c_10 vss sg13_lv_nmos w=2.93u l=0.5u
XC_11 c_10 sum c_11 vss sg13_lv_nmos w=2.93u l=0.5u
XC_12 c_11 sum c_12 vss sg13_lv_nmos w=2.93u l=0.5u
XC_13 c_12 sum c_13 vss sg13_lv_nmos w=2.93u l=0.5u
XC_14 c_13 sum c_14 vss sg13_lv_nmos w=2.93u l=0.5u
XC_15 c_14 sum c_15 vss sg13_lv_nmos w=2.93u l=0.5u
XC_16 c_15 sum c_16 vss sg13_lv_nmos w=2.93u l=0.5u
XC_17 c_16 sum c_17 vss sg13_lv_nmos w=2.93u l=0.5u
XC_18 c_17 sum c_18 vss sg13_lv_nmos w=2.93u l=0.5u
XC_19 c_18 sum c_19 vss sg13_lv_nmos w=2.93u l=0.5u
XC_20 c_19 sum c_20 vss sg13_lv_nmos w=2.93u l=0.5u
XC_21 c_20 sum c_21 vss sg13_lv_nmos w=2.93u l=0.5u
XC_22 c_21 sum c_22 vss sg13_lv_nmos w=2.93u l=0.5u
XC_23 c_22 sum c_23 vss sg13_lv_nmos w=2.93u l=0.5u
XC_24 c_23 sum c_24 vss sg13_lv_nmos w=2.93u l=0.5u
XC_25 c_24 sum c_25 vss sg13_lv_nmos w=2.93u l=0.5u
XC_26 c_25 sum c_26 vss sg13_lv_nmos w=2.93u l=0.5u
XC_27 c_26 sum c_27 vss sg13_lv_nmos w=2.93u l=0.5u
XC_28 c_27 sum c_28 vss sg13_lv_nmos w=2.93u l=0.5u
XC_29 c_28 sum c_29 vss sg13_lv_nmos w=2.93u l=0.5u
XC_30 c_29 sum c_30 vss sg13_lv_nmos w=2.93u l=0.5u
XC_31 c_30 sum c_31 vss sg13_lv_nmos w=2.93u l=0.5u
XC_32 c_31 sum c_32 vss sg13_lv_nmos w=2.93u l=0.5u
XC_33 c_32 sum c_33 vss sg13_lv_nmos w=2.93u l=0.5u
XC_34 c_33 sum c_34 vss sg13_lv_nmos w=2.93u l=0.5u
XC_35 c_34 sum c_35 vss sg13_lv_nmos w=2.93u l=0.5u
XC_36 c_35 sum c_36 vss sg13_lv_nmos w=2.93u l=0.5u
XC_37 c_36 sum c_37 vss sg13_lv_nmos w=2.93u l=0.5u
XC_38 c_37 sum c_38 vss sg13_lv_nmos w=2.93u l=0.5u
XC_39 c_38 sum c_39 vss sg13_lv_nmos w=2.93u l=0.5u
XC_40 c_39 sum c_40 vss sg13_lv_nmos w=2.93u l=0.5u
XC_41 c_40 sum c_41 vss sg13_lv_nmos w=2.93u l=0.5u
XC_42 c_41 sum c_42 vss sg13_lv_nmos w=2.93u l=0.5u
XC_43 c_42 sum c_43 vss sg13_lv_nmos w=2.93u l=0.5u
XC_44 c_43 sum c_44 vss sg13_lv_nmos w=2.93u l=0.5u
XC_45 c_44 sum c_45 vss sg13_lv_nmos w=2.93u l=0.5u
XC_46 c_45 sum c_46 vss sg13_lv_nmos w=2.93u l=0.5u
XC_47 c_46 sum c_47 vss sg13_lv_nmos w=2.93u l=0.5u
XC_48 c_47 sum c_48 vss sg13_lv_nmos w=2.93u l=0.5u
XC_49 c_48 sum c_49 vss sg13_lv_nmos w=2.93u l=0.5u
XC_50 c_49 sum c_50 vss sg13_lv_nmos w=2.93u l=0.5u
XC_51 c_50 sum c_51 vss sg13_lv_nmos w=2.93u l=0.5u
XC_52 c_51 sum c_52 vss sg13_lv_nmos w=2.93u l=0.5u
XC_53 c_52 sum c_53 vss sg13_lv_nmos w=2.93u l=0.5u
XC_54 c_53 sum c_54 vss sg13_lv_nmos w=2.93u l=0.5u
XC_55 c_54 sum c_55 vss sg13_lv_nmos w=2.93u l=0.5u
XC_56 c_55 sum c_56 vss sg13_lv_nmos w=2.93u l=0.5u
XC_57 c_56 sum c_57 vss sg13_lv_nmos w=2.93u l=0.5u
XC_58 c_57 sum c_58 vss sg13_lv_nmos w=2.93u l=0.5u
XC_59 c_58 sum c_59 vss sg13_lv_nmos w=2.93u l=0.5u
XC_60 c_59 sum c_60 vss sg13_lv_nmos w=2.93u l=0.5u
XC_61 c_60 sum c_61 vss sg13_lv_nmos w=2.93u l=0.5u
XC_62 c_61 sum c_62 vss sg13_lv_nmos w=2.93u l=0.5u
XC_63 c_62 sum c_63 vss sg13_lv_nmos w=2.93u l=0.5u
XC_64 c_63 sum c_64 vss sg13_lv_nmos w=2.93u l=0.5u
XC_65 c_64 sum c_65 vss sg13_lv_nmos w=2.93u l=0.5u
XC_66 c_65 sum c_66 vss sg13_lv_nmos w=2.93u l=0.5u
XC_67 c_66 sum c_67 vss sg13_lv_nmos w=2.93u l=0.5u
XC_68 c_67 sum c_68 vss sg13_lv_nmos w=2.93u l=0.5u
XC_69 c_68 sum c_69 vss sg13_lv_nmos w=2.93u l=0.5u
XC_70 c_69 sum c_70 vss sg13_lv_nmos w=2.93u l=0.5u
XC_71 c_70 sum c_71 vss sg13_lv_nmos w=2.93u l=0.5u
XC_72 c_71 sum c_72 vss sg13_lv_nmos w=2.93u l=0.5u
XC_73 c_72 sum c_73 vss sg13_lv_nmos w=2.93u l=0.5u
XC_74 c_73 sum c_74 vss sg13_lv_nmos w=2.93u l=0.5u
XC_75 c_74 sum c_75 vss sg13_lv_nmos w=2.93u l=0.5u
XC_76 c_75 sum c_76 vss sg13_lv_nmos w=2.93u l=0.5u
XC_77 c_76 sum c_77 vss sg13_lv_nmos w=2.93u l=0.5u
XC_78 c_77 sum c_78 vss sg13_lv_nmos w=2.93u l=0.5u
XC_79 c_78 sum c_79 vss sg13_lv_nmos w=2.93u l=0.5u
XC_80 c_79 sum c_80 vss sg13_lv_nmos w=2.93u l=0.5u
XC_81 c_80 sum c_81 vss sg13_lv_nmos w=2.93u l=0.5u
XC_82 c_81 sum c_82 vss sg13_lv_nmos w=2.93u l=0.5u
XC_83 c_82 sum c_83 vss sg13_lv_nmos w=2.93u l=0.5u
XC_84 c_83 sum c_84 vss sg13_lv_nmos w=2.93u l=0.5u
XC_85 c_84 sum c_85 vss sg13_lv_nmos w=2.93u l=0.5u
XC_86 c_85 sum c_86 vss sg13_lv_nmos w=2.93u l=0.5u
XC_87 c_86 sum c_87 vss sg13_lv_nmos w=2.93u l=0.5u
XC_88 c_87 sum c_88 vss sg13_lv_nmos w=2.93u l=0.5u
XC_89 c_88 sum c_89 vss sg13_lv_nmos w=2.93u l=0.5u
XC_90 c_89 sum c_90 vss sg13_lv_nmos w=2.93u l=0.5u
XC_91 c_90 sum c_91 vss sg13_lv_nmos w=2.93u l=0.5u
XC_92 c_91 sum c_92 vss sg13_lv_nmos w=2.93u l=0.5u
XC_93 c_92 sum c_93 vss sg13_lv_nmos w=2.93u l=0.5u
XC_94 c_93 sum c_94 vss sg13_lv_nmos w=2.93u l=0.5u
XC_95 c_94 sum c_95 vss sg13_lv_nmos w=2.93u l=0.5u
XC_96 c_95 sum c_96 vss sg13_lv_nmos w=2.93u l=0.5u
XC_97 c_96 sum c_97 vss sg13_lv_nmos w=2.93u l=0.5u
XC_98 c_97 sum c_98 vss sg13_lv_nmos w=2.93u l=0.5u
XC_99 c_98 sum c_99 vss sg13_lv_nmos w=2.93u l=0.5u
XC_100 c_99 sum c_100 vss sg13_lv_nmos w=2.93u l=0.5u
XC_101 c_100 sum c_101 vss sg13_lv_nmos w=2.93u l=0.5u
XC_102 c_101 sum vss vss sg13_lv_nmos w=2.93u l=0.5u
.ends outsum
