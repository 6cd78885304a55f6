Vref ladder DC taps
.include header.spice
.include cells.spice
.include params.spice

Vsupply supply 0 {vdd}
Xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 supply 0 vref_ladder

.control
op
let ladder_current_ua = -i(Vsupply) * 1e6
echo ladder_current_ua = $&ladder_current_ua
echo tap_0 = $&v(tap0)
echo tap_1 = $&v(tap1)
echo tap_2 = $&v(tap2)
echo tap_3 = $&v(tap3)
echo tap_4 = $&v(tap4)
echo tap_5 = $&v(tap5)
echo tap_6 = $&v(tap6)
echo tap_7 = $&v(tap7)
echo tap_8 = $&v(tap8)
echo tap_9 = $&v(tap9)
echo tap_10 = $&v(tap10)
echo tap_11 = $&v(tap11)
echo tap_12 = $&v(tap12)
echo tap_13 = $&v(tap13)
echo tap_14 = $&v(tap14)
echo tap_15 = $&v(tap15)
echo tap_16 = $&v(tap16)
echo tap_17 = $&v(tap17)
echo tap_18 = $&v(tap18)
echo tap_19 = $&v(tap19)
echo tap_20 = $&v(tap20)
echo tap_21 = $&v(tap21)
echo tap_22 = $&v(tap22)
echo tap_23 = $&v(tap23)
echo tap_24 = $&v(tap24)
echo tap_25 = $&v(tap25)
echo tap_26 = $&v(tap26)
echo tap_27 = $&v(tap27)
echo tap_28 = $&v(tap28)
echo tap_29 = $&v(tap29)
echo tap_30 = $&v(tap30)
echo tap_31 = $&v(tap31)
echo tap_32 = $&v(tap32)
echo tap_33 = $&v(tap33)
echo tap_34 = $&v(tap34)
echo tap_35 = $&v(tap35)
echo tap_36 = $&v(tap36)
echo tap_37 = $&v(tap37)
echo tap_38 = $&v(tap38)
echo tap_39 = $&v(tap39)
echo tap_40 = $&v(tap40)
echo tap_41 = $&v(tap41)
echo tap_42 = $&v(tap42)
echo tap_43 = $&v(tap43)
echo tap_44 = $&v(tap44)
echo tap_45 = $&v(tap45)
echo tap_46 = $&v(tap46)
echo tap_47 = $&v(tap47)
echo tap_48 = $&v(tap48)
echo tap_49 = $&v(tap49)
echo tap_50 = $&v(tap50)
echo tap_51 = $&v(tap51)
echo tap_52 = $&v(tap52)
echo tap_53 = $&v(tap53)
echo tap_54 = $&v(tap54)
echo tap_55 = $&v(tap55)
echo tap_56 = $&v(tap56)
echo tap_57 = $&v(tap57)
echo tap_58 = $&v(tap58)
echo tap_59 = $&v(tap59)
echo tap_60 = $&v(tap60)
echo tap_61 = $&v(tap61)
echo tap_62 = $&v(tap62)
echo tap_63 = $&v(tap63)
echo tap_64 = $&v(tap64)
echo tap_65 = $&v(tap65)
echo tap_66 = $&v(tap66)
echo tap_67 = $&v(tap67)
echo tap_68 = $&v(tap68)
echo tap_69 = $&v(tap69)
echo tap_70 = $&v(tap70)
echo tap_71 = $&v(tap71)
echo tap_72 = $&v(tap72)
echo tap_73 = $&v(tap73)
echo tap_74 = $&v(tap74)
echo tap_75 = $&v(tap75)
echo tap_76 = $&v(tap76)
echo tap_77 = $&v(tap77)
echo tap_78 = $&v(tap78)
echo tap_79 = $&v(tap79)
echo tap_80 = $&v(tap80)
echo tap_81 = $&v(tap81)
echo tap_82 = $&v(tap82)
echo tap_83 = $&v(tap83)
echo tap_84 = $&v(tap84)
echo tap_85 = $&v(tap85)
echo tap_86 = $&v(tap86)
echo tap_87 = $&v(tap87)
echo tap_88 = $&v(tap88)
echo tap_89 = $&v(tap89)
echo tap_90 = $&v(tap90)
echo tap_91 = $&v(tap91)
echo tap_92 = $&v(tap92)
echo tap_93 = $&v(tap93)
echo tap_94 = $&v(tap94)
echo tap_95 = $&v(tap95)
echo tap_96 = $&v(tap96)
echo tap_97 = $&v(tap97)
echo tap_98 = $&v(tap98)
echo tap_99 = $&v(tap99)
echo tap_100 = $&v(tap100)
echo tap_101 = $&v(tap101)
echo tap_102 = $&v(tap102)
echo tap_103 = $&v(tap103)
echo tap_104 = $&v(tap104)
echo tap_105 = $&v(tap105)
echo tap_106 = $&v(tap106)
echo tap_107 = $&v(tap107)
echo tap_108 = $&v(tap108)
echo tap_109 = $&v(tap109)
echo tap_110 = $&v(tap110)
echo tap_111 = $&v(tap111)
echo tap_112 = $&v(tap112)
echo tap_113 = $&v(tap113)
echo tap_114 = $&v(tap114)
echo tap_115 = $&v(tap115)
echo tap_116 = $&v(tap116)
echo tap_117 = $&v(tap117)
echo tap_118 = $&v(tap118)
echo tap_119 = $&v(tap119)
echo tap_120 = $&v(tap120)
echo tap_121 = $&v(tap121)
echo tap_122 = $&v(tap122)
echo tap_123 = $&v(tap123)
echo tap_124 = $&v(tap124)
echo tap_125 = $&v(tap125)
echo tap_126 = $&v(tap126)
echo tap_127 = $&v(tap127)
let steps = vector(127)
let steps[0] = v(tap1) - v(tap0)
let steps[1] = v(tap2) - v(tap1)
let steps[2] = v(tap3) - v(tap2)
let steps[3] = v(tap4) - v(tap3)
let steps[4] = v(tap5) - v(tap4)
let steps[5] = v(tap6) - v(tap5)
let steps[6] = v(tap7) - v(tap6)
let steps[7] = v(tap8) - v(tap7)
let steps[8] = v(tap9) - v(tap8)
let steps[9] = v(tap10) - v(tap9)
let steps[10] = v(tap11) - v(tap10)
let steps[11] = v(tap12) - v(tap11)
let steps[12] = v(tap13) - v(tap12)
let steps[13] = v(tap14) - v(tap13)
let steps[14] = v(tap15) - v(tap14)
let steps[15] = v(tap16) - v(tap15)
let steps[16] = v(tap17) - v(tap16)
let steps[17] = v(tap18) - v(tap17)
let steps[18] = v(tap19) - v(tap18)
let steps[19] = v(tap20) - v(tap19)
let steps[20] = v(tap21) - v(tap20)
let steps[21] = v(tap22) - v(tap21)
let steps[22] = v(tap23) - v(tap22)
let steps[23] = v(tap24) - v(tap23)
let steps[24] = v(tap25) - v(tap24)
let steps[25] = v(tap26) - v(tap25)
let steps[26] = v(tap27) - v(tap26)
let steps[27] = v(tap28) - v(tap27)
let steps[28] = v(tap29) - v(tap28)
let steps[29] = v(tap30) - v(tap29)
let steps[30] = v(tap31) - v(tap30)
let steps[31] = v(tap32) - v(tap31)
let steps[32] = v(tap33) - v(tap32)
let steps[33] = v(tap34) - v(tap33)
let steps[34] = v(tap35) - v(tap34)
let steps[35] = v(tap36) - v(tap35)
let steps[36] = v(tap37) - v(tap36)
let steps[37] = v(tap38) - v(tap37)
let steps[38] = v(tap39) - v(tap38)
let steps[39] = v(tap40) - v(tap39)
let steps[40] = v(tap41) - v(tap40)
let steps[41] = v(tap42) - v(tap41)
let steps[42] = v(tap43) - v(tap42)
let steps[43] = v(tap44) - v(tap43)
let steps[44] = v(tap45) - v(tap44)
let steps[45] = v(tap46) - v(tap45)
let steps[46] = v(tap47) - v(tap46)
let steps[47] = v(tap48) - v(tap47)
let steps[48] = v(tap49) - v(tap48)
let steps[49] = v(tap50) - v(tap49)
let steps[50] = v(tap51) - v(tap50)
let steps[51] = v(tap52) - v(tap51)
let steps[52] = v(tap53) - v(tap52)
let steps[53] = v(tap54) - v(tap53)
let steps[54] = v(tap55) - v(tap54)
let steps[55] = v(tap56) - v(tap55)
let steps[56] = v(tap57) - v(tap56)
let steps[57] = v(tap58) - v(tap57)
let steps[58] = v(tap59) - v(tap58)
let steps[59] = v(tap60) - v(tap59)
let steps[60] = v(tap61) - v(tap60)
let steps[61] = v(tap62) - v(tap61)
let steps[62] = v(tap63) - v(tap62)
let steps[63] = v(tap64) - v(tap63)
let steps[64] = v(tap65) - v(tap64)
let steps[65] = v(tap66) - v(tap65)
let steps[66] = v(tap67) - v(tap66)
let steps[67] = v(tap68) - v(tap67)
let steps[68] = v(tap69) - v(tap68)
let steps[69] = v(tap70) - v(tap69)
let steps[70] = v(tap71) - v(tap70)
let steps[71] = v(tap72) - v(tap71)
let steps[72] = v(tap73) - v(tap72)
let steps[73] = v(tap74) - v(tap73)
let steps[74] = v(tap75) - v(tap74)
let steps[75] = v(tap76) - v(tap75)
let steps[76] = v(tap77) - v(tap76)
let steps[77] = v(tap78) - v(tap77)
let steps[78] = v(tap79) - v(tap78)
let steps[79] = v(tap80) - v(tap79)
let steps[80] = v(tap81) - v(tap80)
let steps[81] = v(tap82) - v(tap81)
let steps[82] = v(tap83) - v(tap82)
let steps[83] = v(tap84) - v(tap83)
let steps[84] = v(tap85) - v(tap84)
let steps[85] = v(tap86) - v(tap85)
let steps[86] = v(tap87) - v(tap86)
let steps[87] = v(tap88) - v(tap87)
let steps[88] = v(tap89) - v(tap88)
let steps[89] = v(tap90) - v(tap89)
let steps[90] = v(tap91) - v(tap90)
let steps[91] = v(tap92) - v(tap91)
let steps[92] = v(tap93) - v(tap92)
let steps[93] = v(tap94) - v(tap93)
let steps[94] = v(tap95) - v(tap94)
let steps[95] = v(tap96) - v(tap95)
let steps[96] = v(tap97) - v(tap96)
let steps[97] = v(tap98) - v(tap97)
let steps[98] = v(tap99) - v(tap98)
let steps[99] = v(tap100) - v(tap99)
let steps[100] = v(tap101) - v(tap100)
let steps[101] = v(tap102) - v(tap101)
let steps[102] = v(tap103) - v(tap102)
let steps[103] = v(tap104) - v(tap103)
let steps[104] = v(tap105) - v(tap104)
let steps[105] = v(tap106) - v(tap105)
let steps[106] = v(tap107) - v(tap106)
let steps[107] = v(tap108) - v(tap107)
let steps[108] = v(tap109) - v(tap108)
let steps[109] = v(tap110) - v(tap109)
let steps[110] = v(tap111) - v(tap110)
let steps[111] = v(tap112) - v(tap111)
let steps[112] = v(tap113) - v(tap112)
let steps[113] = v(tap114) - v(tap113)
let steps[114] = v(tap115) - v(tap114)
let steps[115] = v(tap116) - v(tap115)
let steps[116] = v(tap117) - v(tap116)
let steps[117] = v(tap118) - v(tap117)
let steps[118] = v(tap119) - v(tap118)
let steps[119] = v(tap120) - v(tap119)
let steps[120] = v(tap121) - v(tap120)
let steps[121] = v(tap122) - v(tap121)
let steps[122] = v(tap123) - v(tap122)
let steps[123] = v(tap124) - v(tap123)
let steps[124] = v(tap125) - v(tap124)
let steps[125] = v(tap126) - v(tap125)
let steps[126] = v(tap127) - v(tap126)
let tap_step_max_mv = vecmax(steps) * 1e3
let tap_step_min_mv = vecmin(steps) * 1e3
echo tap_step_max_mv = $&tap_step_max_mv
echo tap_step_min_mv = $&tap_step_min_mv
.endc

.end
