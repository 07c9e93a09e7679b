* load_match: copy ratio of the OTA load stack, 102 x (2.93/0.5), at 0.5, 5 and 50 nA

vdd vdd 0 {vdd}
vss vss 0 0
vcopy copy 0 0.3
iin 0 diode 5n

* LOAD STACKS
* Typed out by circuit/stack.tcl, as in the ota cell.
XD_1 diode diode d_1 vss sg13_lv_nmos w=2.93u l=0.5u
XD_2 d_1 diode d_2 vss sg13_lv_nmos w=2.93u l=0.5u
XD_3 d_2 diode d_3 vss sg13_lv_nmos w=2.93u l=0.5u
XD_4 d_3 diode d_4 vss sg13_lv_nmos w=2.93u l=0.5u
XD_5 d_4 diode d_5 vss sg13_lv_nmos w=2.93u l=0.5u
XD_6 d_5 diode d_6 vss sg13_lv_nmos w=2.93u l=0.5u
XD_7 d_6 diode d_7 vss sg13_lv_nmos w=2.93u l=0.5u
XD_8 d_7 diode d_8 vss sg13_lv_nmos w=2.93u l=0.5u
XD_9 d_8 diode d_9 vss sg13_lv_nmos w=2.93u l=0.5u
XD_10 d_9 diode d_10 vss sg13_lv_nmos w=2.93u l=0.5u
XD_11 d_10 diode d_11 vss sg13_lv_nmos w=2.93u l=0.5u
XD_12 d_11 diode d_12 vss sg13_lv_nmos w=2.93u l=0.5u
XD_13 d_12 diode d_13 vss sg13_lv_nmos w=2.93u l=0.5u
XD_14 d_13 diode d_14 vss sg13_lv_nmos w=2.93u l=0.5u
XD_15 d_14 diode d_15 vss sg13_lv_nmos w=2.93u l=0.5u
XD_16 d_15 diode d_16 vss sg13_lv_nmos w=2.93u l=0.5u
XD_17 d_16 diode d_17 vss sg13_lv_nmos w=2.93u l=0.5u
XD_18 d_17 diode d_18 vss sg13_lv_nmos w=2.93u l=0.5u
XD_19 d_18 diode d_19 vss sg13_lv_nmos w=2.93u l=0.5u
XD_20 d_19 diode d_20 vss sg13_lv_nmos w=2.93u l=0.5u
XD_21 d_20 diode d_21 vss sg13_lv_nmos w=2.93u l=0.5u
XD_22 d_21 diode d_22 vss sg13_lv_nmos w=2.93u l=0.5u
XD_23 d_22 diode d_23 vss sg13_lv_nmos w=2.93u l=0.5u
XD_24 d_23 diode d_24 vss sg13_lv_nmos w=2.93u l=0.5u
XD_25 d_24 diode d_25 vss sg13_lv_nmos w=2.93u l=0.5u
XD_26 d_25 diode d_26 vss sg13_lv_nmos w=2.93u l=0.5u
XD_27 d_26 diode d_27 vss sg13_lv_nmos w=2.93u l=0.5u
XD_28 d_27 diode d_28 vss sg13_lv_nmos w=2.93u l=0.5u
XD_29 d_28 diode d_29 vss sg13_lv_nmos w=2.93u l=0.5u
XD_30 d_29 diode d_30 vss sg13_lv_nmos w=2.93u l=0.5u
XD_31 d_30 diode d_31 vss sg13_lv_nmos w=2.93u l=0.5u
XD_32 d_31 diode d_32 vss sg13_lv_nmos w=2.93u l=0.5u
XD_33 d_32 diode d_33 vss sg13_lv_nmos w=2.93u l=0.5u
XD_34 d_33 diode d_34 vss sg13_lv_nmos w=2.93u l=0.5u
XD_35 d_34 diode d_35 vss sg13_lv_nmos w=2.93u l=0.5u
XD_36 d_35 diode d_36 vss sg13_lv_nmos w=2.93u l=0.5u
XD_37 d_36 diode d_37 vss sg13_lv_nmos w=2.93u l=0.5u
XD_38 d_37 diode d_38 vss sg13_lv_nmos w=2.93u l=0.5u
XD_39 d_38 diode d_39 vss sg13_lv_nmos w=2.93u l=0.5u
XD_40 d_39 diode d_40 vss sg13_lv_nmos w=2.93u l=0.5u
XD_41 d_40 diode d_41 vss sg13_lv_nmos w=2.93u l=0.5u
XD_42 d_41 diode d_42 vss sg13_lv_nmos w=2.93u l=0.5u
XD_43 d_42 diode d_43 vss sg13_lv_nmos w=2.93u l=0.5u
XD_44 d_43 diode d_44 vss sg13_lv_nmos w=2.93u l=0.5u
XD_45 d_44 diode d_45 vss sg13_lv_nmos w=2.93u l=0.5u
XD_46 d_45 diode d_46 vss sg13_lv_nmos w=2.93u l=0.5u
XD_47 d_46 diode d_47 vss sg13_lv_nmos w=2.93u l=0.5u
XD_48 d_47 diode d_48 vss sg13_lv_nmos w=2.93u l=0.5u
XD_49 d_48 diode d_49 vss sg13_lv_nmos w=2.93u l=0.5u
XD_50 d_49 diode d_50 vss sg13_lv_nmos w=2.93u l=0.5u
XD_51 d_50 diode d_51 vss sg13_lv_nmos w=2.93u l=0.5u
XD_52 d_51 diode d_52 vss sg13_lv_nmos w=2.93u l=0.5u
XD_53 d_52 diode d_53 vss sg13_lv_nmos w=2.93u l=0.5u
XD_54 d_53 diode d_54 vss sg13_lv_nmos w=2.93u l=0.5u
XD_55 d_54 diode d_55 vss sg13_lv_nmos w=2.93u l=0.5u
XD_56 d_55 diode d_56 vss sg13_lv_nmos w=2.93u l=0.5u
XD_57 d_56 diode d_57 vss sg13_lv_nmos w=2.93u l=0.5u
XD_58 d_57 diode d_58 vss sg13_lv_nmos w=2.93u l=0.5u
XD_59 d_58 diode d_59 vss sg13_lv_nmos w=2.93u l=0.5u
XD_60 d_59 diode d_60 vss sg13_lv_nmos w=2.93u l=0.5u
XD_61 d_60 diode d_61 vss sg13_lv_nmos w=2.93u l=0.5u
XD_62 d_61 diode d_62 vss sg13_lv_nmos w=2.93u l=0.5u
XD_63 d_62 diode d_63 vss sg13_lv_nmos w=2.93u l=0.5u
XD_64 d_63 diode d_64 vss sg13_lv_nmos w=2.93u l=0.5u
XD_65 d_64 diode d_65 vss sg13_lv_nmos w=2.93u l=0.5u
XD_66 d_65 diode d_66 vss sg13_lv_nmos w=2.93u l=0.5u
XD_67 d_66 diode d_67 vss sg13_lv_nmos w=2.93u l=0.5u
XD_68 d_67 diode d_68 vss sg13_lv_nmos w=2.93u l=0.5u
XD_69 d_68 diode d_69 vss sg13_lv_nmos w=2.93u l=0.5u
XD_70 d_69 diode d_70 vss sg13_lv_nmos w=2.93u l=0.5u
XD_71 d_70 diode d_71 vss sg13_lv_nmos w=2.93u l=0.5u
XD_72 d_71 diode d_72 vss sg13_lv_nmos w=2.93u l=0.5u
XD_73 d_72 diode d_73 vss sg13_lv_nmos w=2.93u l=0.5u
XD_74 d_73 diode d_74 vss sg13_lv_nmos w=2.93u l=0.5u
XD_75 d_74 diode d_75 vss sg13_lv_nmos w=2.93u l=0.5u
XD_76 d_75 diode d_76 vss sg13_lv_nmos w=2.93u l=0.5u
XD_77 d_76 diode d_77 vss sg13_lv_nmos w=2.93u l=0.5u
XD_78 d_77 diode d_78 vss sg13_lv_nmos w=2.93u l=0.5u
XD_79 d_78 diode d_79 vss sg13_lv_nmos w=2.93u l=0.5u
XD_80 d_79 diode d_80 vss sg13_lv_nmos w=2.93u l=0.5u
XD_81 d_80 diode d_81 vss sg13_lv_nmos w=2.93u l=0.5u
XD_82 d_81 diode d_82 vss sg13_lv_nmos w=2.93u l=0.5u
XD_83 d_82 diode d_83 vss sg13_lv_nmos w=2.93u l=0.5u
XD_84 d_83 diode d_84 vss sg13_lv_nmos w=2.93u l=0.5u
XD_85 d_84 diode d_85 vss sg13_lv_nmos w=2.93u l=0.5u
XD_86 d_85 diode d_86 vss sg13_lv_nmos w=2.93u l=0.5u
XD_87 d_86 diode d_87 vss sg13_lv_nmos w=2.93u l=0.5u
XD_88 d_87 diode d_88 vss sg13_lv_nmos w=2.93u l=0.5u
XD_89 d_88 diode d_89 vss sg13_lv_nmos w=2.93u l=0.5u
XD_90 d_89 diode d_90 vss sg13_lv_nmos w=2.93u l=0.5u
XD_91 d_90 diode d_91 vss sg13_lv_nmos w=2.93u l=0.5u
XD_92 d_91 diode d_92 vss sg13_lv_nmos w=2.93u l=0.5u
XD_93 d_92 diode d_93 vss sg13_lv_nmos w=2.93u l=0.5u
XD_94 d_93 diode d_94 vss sg13_lv_nmos w=2.93u l=0.5u
XD_95 d_94 diode d_95 vss sg13_lv_nmos w=2.93u l=0.5u
XD_96 d_95 diode d_96 vss sg13_lv_nmos w=2.93u l=0.5u
XD_97 d_96 diode d_97 vss sg13_lv_nmos w=2.93u l=0.5u
XD_98 d_97 diode d_98 vss sg13_lv_nmos w=2.93u l=0.5u
XD_99 d_98 diode d_99 vss sg13_lv_nmos w=2.93u l=0.5u
XD_100 d_99 diode d_100 vss sg13_lv_nmos w=2.93u l=0.5u
XD_101 d_100 diode d_101 vss sg13_lv_nmos w=2.93u l=0.5u
XD_102 d_101 diode 0 vss sg13_lv_nmos w=2.93u l=0.5u

vsense copy top 0
XC_1 top diode c_1 vss sg13_lv_nmos w=2.93u l=0.5u
XC_2 c_1 diode c_2 vss sg13_lv_nmos w=2.93u l=0.5u
XC_3 c_2 diode c_3 vss sg13_lv_nmos w=2.93u l=0.5u
XC_4 c_3 diode c_4 vss sg13_lv_nmos w=2.93u l=0.5u
XC_5 c_4 diode c_5 vss sg13_lv_nmos w=2.93u l=0.5u
XC_6 c_5 diode c_6 vss sg13_lv_nmos w=2.93u l=0.5u
XC_7 c_6 diode c_7 vss sg13_lv_nmos w=2.93u l=0.5u
XC_8 c_7 diode c_8 vss sg13_lv_nmos w=2.93u l=0.5u
XC_9 c_8 diode c_9 vss sg13_lv_nmos w=2.93u l=0.5u
XC_10 c_9 diode c_10 vss sg13_lv_nmos w=2.93u l=0.5u
XC_11 c_10 diode c_11 vss sg13_lv_nmos w=2.93u l=0.5u
XC_12 c_11 diode c_12 vss sg13_lv_nmos w=2.93u l=0.5u
XC_13 c_12 diode c_13 vss sg13_lv_nmos w=2.93u l=0.5u
XC_14 c_13 diode c_14 vss sg13_lv_nmos w=2.93u l=0.5u
XC_15 c_14 diode c_15 vss sg13_lv_nmos w=2.93u l=0.5u
XC_16 c_15 diode c_16 vss sg13_lv_nmos w=2.93u l=0.5u
XC_17 c_16 diode c_17 vss sg13_lv_nmos w=2.93u l=0.5u
XC_18 c_17 diode c_18 vss sg13_lv_nmos w=2.93u l=0.5u
XC_19 c_18 diode c_19 vss sg13_lv_nmos w=2.93u l=0.5u
XC_20 c_19 diode c_20 vss sg13_lv_nmos w=2.93u l=0.5u
XC_21 c_20 diode c_21 vss sg13_lv_nmos w=2.93u l=0.5u
XC_22 c_21 diode c_22 vss sg13_lv_nmos w=2.93u l=0.5u
XC_23 c_22 diode c_23 vss sg13_lv_nmos w=2.93u l=0.5u
XC_24 c_23 diode c_24 vss sg13_lv_nmos w=2.93u l=0.5u
XC_25 c_24 diode c_25 vss sg13_lv_nmos w=2.93u l=0.5u
XC_26 c_25 diode c_26 vss sg13_lv_nmos w=2.93u l=0.5u
XC_27 c_26 diode c_27 vss sg13_lv_nmos w=2.93u l=0.5u
XC_28 c_27 diode c_28 vss sg13_lv_nmos w=2.93u l=0.5u
XC_29 c_28 diode c_29 vss sg13_lv_nmos w=2.93u l=0.5u
XC_30 c_29 diode c_30 vss sg13_lv_nmos w=2.93u l=0.5u
XC_31 c_30 diode c_31 vss sg13_lv_nmos w=2.93u l=0.5u
XC_32 c_31 diode c_32 vss sg13_lv_nmos w=2.93u l=0.5u
XC_33 c_32 diode c_33 vss sg13_lv_nmos w=2.93u l=0.5u
XC_34 c_33 diode c_34 vss sg13_lv_nmos w=2.93u l=0.5u
XC_35 c_34 diode c_35 vss sg13_lv_nmos w=2.93u l=0.5u
XC_36 c_35 diode c_36 vss sg13_lv_nmos w=2.93u l=0.5u
XC_37 c_36 diode c_37 vss sg13_lv_nmos w=2.93u l=0.5u
XC_38 c_37 diode c_38 vss sg13_lv_nmos w=2.93u l=0.5u
XC_39 c_38 diode c_39 vss sg13_lv_nmos w=2.93u l=0.5u
XC_40 c_39 diode c_40 vss sg13_lv_nmos w=2.93u l=0.5u
XC_41 c_40 diode c_41 vss sg13_lv_nmos w=2.93u l=0.5u
XC_42 c_41 diode c_42 vss sg13_lv_nmos w=2.93u l=0.5u
XC_43 c_42 diode c_43 vss sg13_lv_nmos w=2.93u l=0.5u
XC_44 c_43 diode c_44 vss sg13_lv_nmos w=2.93u l=0.5u
XC_45 c_44 diode c_45 vss sg13_lv_nmos w=2.93u l=0.5u
XC_46 c_45 diode c_46 vss sg13_lv_nmos w=2.93u l=0.5u
XC_47 c_46 diode c_47 vss sg13_lv_nmos w=2.93u l=0.5u
XC_48 c_47 diode c_48 vss sg13_lv_nmos w=2.93u l=0.5u
XC_49 c_48 diode c_49 vss sg13_lv_nmos w=2.93u l=0.5u
XC_50 c_49 diode c_50 vss sg13_lv_nmos w=2.93u l=0.5u
XC_51 c_50 diode c_51 vss sg13_lv_nmos w=2.93u l=0.5u
XC_52 c_51 diode c_52 vss sg13_lv_nmos w=2.93u l=0.5u
XC_53 c_52 diode c_53 vss sg13_lv_nmos w=2.93u l=0.5u
XC_54 c_53 diode c_54 vss sg13_lv_nmos w=2.93u l=0.5u
XC_55 c_54 diode c_55 vss sg13_lv_nmos w=2.93u l=0.5u
XC_56 c_55 diode c_56 vss sg13_lv_nmos w=2.93u l=0.5u
XC_57 c_56 diode c_57 vss sg13_lv_nmos w=2.93u l=0.5u
XC_58 c_57 diode c_58 vss sg13_lv_nmos w=2.93u l=0.5u
XC_59 c_58 diode c_59 vss sg13_lv_nmos w=2.93u l=0.5u
XC_60 c_59 diode c_60 vss sg13_lv_nmos w=2.93u l=0.5u
XC_61 c_60 diode c_61 vss sg13_lv_nmos w=2.93u l=0.5u
XC_62 c_61 diode c_62 vss sg13_lv_nmos w=2.93u l=0.5u
XC_63 c_62 diode c_63 vss sg13_lv_nmos w=2.93u l=0.5u
XC_64 c_63 diode c_64 vss sg13_lv_nmos w=2.93u l=0.5u
XC_65 c_64 diode c_65 vss sg13_lv_nmos w=2.93u l=0.5u
XC_66 c_65 diode c_66 vss sg13_lv_nmos w=2.93u l=0.5u
XC_67 c_66 diode c_67 vss sg13_lv_nmos w=2.93u l=0.5u
XC_68 c_67 diode c_68 vss sg13_lv_nmos w=2.93u l=0.5u
XC_69 c_68 diode c_69 vss sg13_lv_nmos w=2.93u l=0.5u
XC_70 c_69 diode c_70 vss sg13_lv_nmos w=2.93u l=0.5u
XC_71 c_70 diode c_71 vss sg13_lv_nmos w=2.93u l=0.5u
XC_72 c_71 diode c_72 vss sg13_lv_nmos w=2.93u l=0.5u
XC_73 c_72 diode c_73 vss sg13_lv_nmos w=2.93u l=0.5u
XC_74 c_73 diode c_74 vss sg13_lv_nmos w=2.93u l=0.5u
XC_75 c_74 diode c_75 vss sg13_lv_nmos w=2.93u l=0.5u
XC_76 c_75 diode c_76 vss sg13_lv_nmos w=2.93u l=0.5u
XC_77 c_76 diode c_77 vss sg13_lv_nmos w=2.93u l=0.5u
XC_78 c_77 diode c_78 vss sg13_lv_nmos w=2.93u l=0.5u
XC_79 c_78 diode c_79 vss sg13_lv_nmos w=2.93u l=0.5u
XC_80 c_79 diode c_80 vss sg13_lv_nmos w=2.93u l=0.5u
XC_81 c_80 diode c_81 vss sg13_lv_nmos w=2.93u l=0.5u
XC_82 c_81 diode c_82 vss sg13_lv_nmos w=2.93u l=0.5u
XC_83 c_82 diode c_83 vss sg13_lv_nmos w=2.93u l=0.5u
XC_84 c_83 diode c_84 vss sg13_lv_nmos w=2.93u l=0.5u
XC_85 c_84 diode c_85 vss sg13_lv_nmos w=2.93u l=0.5u
XC_86 c_85 diode c_86 vss sg13_lv_nmos w=2.93u l=0.5u
XC_87 c_86 diode c_87 vss sg13_lv_nmos w=2.93u l=0.5u
XC_88 c_87 diode c_88 vss sg13_lv_nmos w=2.93u l=0.5u
XC_89 c_88 diode c_89 vss sg13_lv_nmos w=2.93u l=0.5u
XC_90 c_89 diode c_90 vss sg13_lv_nmos w=2.93u l=0.5u
XC_91 c_90 diode c_91 vss sg13_lv_nmos w=2.93u l=0.5u
XC_92 c_91 diode c_92 vss sg13_lv_nmos w=2.93u l=0.5u
XC_93 c_92 diode c_93 vss sg13_lv_nmos w=2.93u l=0.5u
XC_94 c_93 diode c_94 vss sg13_lv_nmos w=2.93u l=0.5u
XC_95 c_94 diode c_95 vss sg13_lv_nmos w=2.93u l=0.5u
XC_96 c_95 diode c_96 vss sg13_lv_nmos w=2.93u l=0.5u
XC_97 c_96 diode c_97 vss sg13_lv_nmos w=2.93u l=0.5u
XC_98 c_97 diode c_98 vss sg13_lv_nmos w=2.93u l=0.5u
XC_99 c_98 diode c_99 vss sg13_lv_nmos w=2.93u l=0.5u
XC_100 c_99 diode c_100 vss sg13_lv_nmos w=2.93u l=0.5u
XC_101 c_100 diode c_101 vss sg13_lv_nmos w=2.93u l=0.5u
XC_102 c_101 diode 0 vss sg13_lv_nmos w=2.93u l=0.5u

.control
set num_threads=1
foreach current 0.5n 5n 50n
  alter iin dc=$current
  op
  let error = (i(vsense) / $current - 1) * 100
  let level = v(diode) * 1000
  if $current = 0.5n
    echo "copy_0p5_pct = $&error"
    echo "diode_0p5_mv = $&level"
  end
  if $current = 5n
    echo "copy_5_pct = $&error"
    echo "diode_5_mv = $&level"
  end
  if $current = 50n
    echo "copy_50_pct = $&error"
    echo "diode_50_mv = $&level"
  end
end
.endc
.end
