.subckt vref_ladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79
+ tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95
+ tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111
+ tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127
+ vdd vss

* TOP
XRtop1 vdd top1 vss rppd w=8u l=1u $ 41 ohm unit, 300 in all set about 97 uA
XRtop2 top1 top2 vss rppd w=8u l=1u $ unit
XRtop3 top2 top3 vss rppd w=8u l=1u $ unit
XRtop4 top3 top4 vss rppd w=8u l=1u $ unit
XRtop5 top4 top5 vss rppd w=8u l=1u $ unit
XRtop6 top5 top6 vss rppd w=8u l=1u $ unit
XRtop7 top6 top7 vss rppd w=8u l=1u $ unit
XRtop8 top7 top8 vss rppd w=8u l=1u $ unit
XRtop9 top8 top9 vss rppd w=8u l=1u $ unit
XRtop10 top9 top10 vss rppd w=8u l=1u $ unit
XRtop11 top10 top11 vss rppd w=8u l=1u $ unit
XRtop12 top11 top12 vss rppd w=8u l=1u $ unit
XRtop13 top12 top13 vss rppd w=8u l=1u $ unit
XRtop14 top13 top14 vss rppd w=8u l=1u $ unit
XRtop15 top14 top15 vss rppd w=8u l=1u $ unit
XRtop16 top15 top16 vss rppd w=8u l=1u $ unit
XRtop17 top16 top17 vss rppd w=8u l=1u $ unit
XRtop18 top17 top18 vss rppd w=8u l=1u $ unit
XRtop19 top18 top19 vss rppd w=8u l=1u $ unit
XRtop20 top19 top20 vss rppd w=8u l=1u $ unit
XRtop21 top20 top21 vss rppd w=8u l=1u $ unit
XRtop22 top21 top22 vss rppd w=8u l=1u $ unit
XRtop23 top22 top23 vss rppd w=8u l=1u $ unit
XRtop24 top23 top24 vss rppd w=8u l=1u $ unit
XRtop25 top24 top25 vss rppd w=8u l=1u $ unit
XRtop26 top25 top26 vss rppd w=8u l=1u $ unit
XRtop27 top26 top27 vss rppd w=8u l=1u $ unit
XRtop28 top27 top28 vss rppd w=8u l=1u $ unit
XRtop29 top28 top29 vss rppd w=8u l=1u $ unit
XRtop30 top29 top30 vss rppd w=8u l=1u $ unit
XRtop31 top30 top31 vss rppd w=8u l=1u $ unit
XRtop32 top31 top32 vss rppd w=8u l=1u $ unit
XRtop33 top32 top33 vss rppd w=8u l=1u $ unit
XRtop34 top33 top34 vss rppd w=8u l=1u $ unit
XRtop35 top34 top35 vss rppd w=8u l=1u $ unit
XRtop36 top35 top36 vss rppd w=8u l=1u $ unit
XRtop37 top36 top37 vss rppd w=8u l=1u $ unit
XRtop38 top37 top38 vss rppd w=8u l=1u $ unit
XRtop39 top38 top39 vss rppd w=8u l=1u $ unit
XRtop40 top39 top40 vss rppd w=8u l=1u $ unit
XRtop41 top40 top41 vss rppd w=8u l=1u $ unit
XRtop42 top41 top42 vss rppd w=8u l=1u $ unit
XRtop43 top42 top43 vss rppd w=8u l=1u $ unit
XRtop44 top43 top44 vss rppd w=8u l=1u $ unit
XRtop45 top44 top45 vss rppd w=8u l=1u $ unit
XRtop46 top45 top46 vss rppd w=8u l=1u $ unit
XRtop47 top46 top47 vss rppd w=8u l=1u $ unit
XRtop48 top47 top48 vss rppd w=8u l=1u $ unit
XRtop49 top48 top49 vss rppd w=8u l=1u $ unit
XRtop50 top49 top50 vss rppd w=8u l=1u $ unit
XRtop51 top50 top51 vss rppd w=8u l=1u $ unit
XRtop52 top51 top52 vss rppd w=8u l=1u $ unit
XRtop53 top52 top53 vss rppd w=8u l=1u $ unit
XRtop54 top53 top54 vss rppd w=8u l=1u $ unit
XRtop55 top54 top55 vss rppd w=8u l=1u $ unit
XRtop56 top55 top56 vss rppd w=8u l=1u $ unit
XRtop57 top56 top57 vss rppd w=8u l=1u $ unit
XRtop58 top57 top58 vss rppd w=8u l=1u $ unit
XRtop59 top58 top59 vss rppd w=8u l=1u $ unit
XRtop60 top59 top60 vss rppd w=8u l=1u $ unit
XRtop61 top60 top61 vss rppd w=8u l=1u $ unit
XRtop62 top61 top62 vss rppd w=8u l=1u $ unit
XRtop63 top62 top63 vss rppd w=8u l=1u $ unit
XRtop64 top63 top64 vss rppd w=8u l=1u $ unit
XRtop65 top64 top65 vss rppd w=8u l=1u $ unit
XRtop66 top65 top66 vss rppd w=8u l=1u $ unit
XRtop67 top66 top67 vss rppd w=8u l=1u $ unit
XRtop68 top67 top68 vss rppd w=8u l=1u $ unit
XRtop69 top68 top69 vss rppd w=8u l=1u $ unit
XRtop70 top69 top70 vss rppd w=8u l=1u $ unit
XRtop71 top70 top71 vss rppd w=8u l=1u $ unit
XRtop72 top71 top72 vss rppd w=8u l=1u $ unit
XRtop73 top72 top73 vss rppd w=8u l=1u $ unit
XRtop74 top73 top74 vss rppd w=8u l=1u $ unit
XRtop75 top74 top75 vss rppd w=8u l=1u $ unit
XRtop76 top75 top76 vss rppd w=8u l=1u $ unit
XRtop77 top76 top77 vss rppd w=8u l=1u $ unit
XRtop78 top77 top78 vss rppd w=8u l=1u $ unit
XRtop79 top78 top79 vss rppd w=8u l=1u $ unit
XRtop80 top79 top80 vss rppd w=8u l=1u $ unit
XRtop81 top80 top81 vss rppd w=8u l=1u $ unit
XRtop82 top81 top82 vss rppd w=8u l=1u $ unit
XRtop83 top82 top83 vss rppd w=8u l=1u $ unit
XRtop84 top83 top84 vss rppd w=8u l=1u $ unit
XRtop85 top84 top85 vss rppd w=8u l=1u $ unit
XRtop86 top85 top86 vss rppd w=8u l=1u $ unit
XRtop87 top86 top87 vss rppd w=8u l=1u $ unit
XRtop88 top87 top88 vss rppd w=8u l=1u $ unit
XRtop89 top88 top89 vss rppd w=8u l=1u $ unit
XRtop90 top89 top90 vss rppd w=8u l=1u $ unit
XRtop91 top90 top91 vss rppd w=8u l=1u $ unit
XRtop92 top91 top92 vss rppd w=8u l=1u $ unit
XRtop93 top92 top93 vss rppd w=8u l=1u $ unit
XRtop94 top93 top94 vss rppd w=8u l=1u $ unit
XRtop95 top94 top95 vss rppd w=8u l=1u $ unit
XRtop96 top95 top96 vss rppd w=8u l=1u $ unit
XRtop97 top96 top97 vss rppd w=8u l=1u $ unit
XRtop98 top97 top98 vss rppd w=8u l=1u $ unit
XRtop99 top98 top99 vss rppd w=8u l=1u $ unit
XRtop100 top99 top100 vss rppd w=8u l=1u $ unit
XRtop101 top100 top101 vss rppd w=8u l=1u $ unit
XRtop102 top101 top102 vss rppd w=8u l=1u $ unit
XRtop103 top102 top103 vss rppd w=8u l=1u $ unit
XRtop104 top103 top104 vss rppd w=8u l=1u $ unit
XRtop105 top104 top105 vss rppd w=8u l=1u $ unit
XRtop106 top105 top106 vss rppd w=8u l=1u $ unit
XRtop107 top106 top107 vss rppd w=8u l=1u $ unit
XRtop108 top107 top108 vss rppd w=8u l=1u $ unit
XRtop109 top108 top109 vss rppd w=8u l=1u $ unit
XRtop110 top109 top110 vss rppd w=8u l=1u $ unit
XRtop111 top110 top111 vss rppd w=8u l=1u $ unit
XRtop112 top111 top112 vss rppd w=8u l=1u $ unit
XRtop113 top112 top113 vss rppd w=8u l=1u $ unit
XRtop114 top113 top114 vss rppd w=8u l=1u $ unit
XRtop115 top114 top115 vss rppd w=8u l=1u $ unit
XRtop116 top115 top116 vss rppd w=8u l=1u $ unit
XRtop117 top116 top117 vss rppd w=8u l=1u $ unit
XRtop118 top117 top118 vss rppd w=8u l=1u $ unit
XRtop119 top118 top119 vss rppd w=8u l=1u $ unit
XRtop120 top119 top120 vss rppd w=8u l=1u $ unit
XRtop121 top120 top121 vss rppd w=8u l=1u $ unit
XRtop122 top121 top122 vss rppd w=8u l=1u $ unit
XRtop123 top122 top123 vss rppd w=8u l=1u $ unit
XRtop124 top123 top124 vss rppd w=8u l=1u $ unit
XRtop125 top124 top125 vss rppd w=8u l=1u $ unit
XRtop126 top125 top126 vss rppd w=8u l=1u $ unit
XRtop127 top126 top127 vss rppd w=8u l=1u $ unit
XRtop128 top127 top128 vss rppd w=8u l=1u $ unit
XRtop129 top128 top129 vss rppd w=8u l=1u $ unit
XRtop130 top129 top130 vss rppd w=8u l=1u $ unit
XRtop131 top130 top131 vss rppd w=8u l=1u $ unit
XRtop132 top131 top132 vss rppd w=8u l=1u $ unit
XRtop133 top132 top133 vss rppd w=8u l=1u $ unit
XRtop134 top133 top134 vss rppd w=8u l=1u $ unit
XRtop135 top134 top135 vss rppd w=8u l=1u $ unit
XRtop136 top135 top136 vss rppd w=8u l=1u $ unit
XRtop137 top136 top137 vss rppd w=8u l=1u $ unit
XRtop138 top137 top138 vss rppd w=8u l=1u $ unit
XRtop139 top138 top139 vss rppd w=8u l=1u $ unit
XRtop140 top139 top140 vss rppd w=8u l=1u $ unit
XRtop141 top140 top141 vss rppd w=8u l=1u $ unit
XRtop142 top141 top142 vss rppd w=8u l=1u $ unit
XRtop143 top142 top143 vss rppd w=8u l=1u $ unit
XRtop144 top143 top144 vss rppd w=8u l=1u $ unit
XRtop145 top144 top145 vss rppd w=8u l=1u $ unit
XRtop146 top145 top146 vss rppd w=8u l=1u $ unit
XRtop147 top146 top147 vss rppd w=8u l=1u $ unit
XRtop148 top147 top148 vss rppd w=8u l=1u $ unit
XRtop149 top148 top149 vss rppd w=8u l=1u $ unit
XRtop150 top149 top150 vss rppd w=8u l=1u $ unit
XRtop151 top150 top151 vss rppd w=8u l=1u $ unit
XRtop152 top151 top152 vss rppd w=8u l=1u $ unit
XRtop153 top152 top153 vss rppd w=8u l=1u $ unit
XRtop154 top153 top154 vss rppd w=8u l=1u $ unit
XRtop155 top154 top155 vss rppd w=8u l=1u $ unit
XRtop156 top155 top156 vss rppd w=8u l=1u $ unit
XRtop157 top156 top157 vss rppd w=8u l=1u $ unit
XRtop158 top157 top158 vss rppd w=8u l=1u $ unit
XRtop159 top158 top159 vss rppd w=8u l=1u $ unit
XRtop160 top159 top160 vss rppd w=8u l=1u $ unit
XRtop161 top160 top161 vss rppd w=8u l=1u $ unit
XRtop162 top161 top162 vss rppd w=8u l=1u $ unit
XRtop163 top162 top163 vss rppd w=8u l=1u $ unit
XRtop164 top163 top164 vss rppd w=8u l=1u $ unit
XRtop165 top164 tap127 vss rppd w=8u l=1u $ unit

* TAPS
XRstep127 tap127 tap126 vss rppd w=8u l=1u $ one unit a 4 mV step
XRstep126 tap126 tap125 vss rppd w=8u l=1u $ unit
XRstep125 tap125 tap124 vss rppd w=8u l=1u $ unit
XRstep124 tap124 tap123 vss rppd w=8u l=1u $ unit
XRstep123 tap123 tap122 vss rppd w=8u l=1u $ unit
XRstep122 tap122 tap121 vss rppd w=8u l=1u $ unit
XRstep121 tap121 tap120 vss rppd w=8u l=1u $ unit
XRstep120 tap120 tap119 vss rppd w=8u l=1u $ unit
XRstep119 tap119 tap118 vss rppd w=8u l=1u $ unit
XRstep118 tap118 tap117 vss rppd w=8u l=1u $ unit
XRstep117 tap117 tap116 vss rppd w=8u l=1u $ unit
XRstep116 tap116 tap115 vss rppd w=8u l=1u $ unit
XRstep115 tap115 tap114 vss rppd w=8u l=1u $ unit
XRstep114 tap114 tap113 vss rppd w=8u l=1u $ unit
XRstep113 tap113 tap112 vss rppd w=8u l=1u $ unit
XRstep112 tap112 tap111 vss rppd w=8u l=1u $ unit
XRstep111 tap111 tap110 vss rppd w=8u l=1u $ unit
XRstep110 tap110 tap109 vss rppd w=8u l=1u $ unit
XRstep109 tap109 tap108 vss rppd w=8u l=1u $ unit
XRstep108 tap108 tap107 vss rppd w=8u l=1u $ unit
XRstep107 tap107 tap106 vss rppd w=8u l=1u $ unit
XRstep106 tap106 tap105 vss rppd w=8u l=1u $ unit
XRstep105 tap105 tap104 vss rppd w=8u l=1u $ unit
XRstep104 tap104 tap103 vss rppd w=8u l=1u $ unit
XRstep103 tap103 tap102 vss rppd w=8u l=1u $ unit
XRstep102 tap102 tap101 vss rppd w=8u l=1u $ unit
XRstep101 tap101 tap100 vss rppd w=8u l=1u $ unit
XRstep100 tap100 tap99 vss rppd w=8u l=1u $ unit
XRstep99 tap99 tap98 vss rppd w=8u l=1u $ unit
XRstep98 tap98 tap97 vss rppd w=8u l=1u $ unit
XRstep97 tap97 tap96 vss rppd w=8u l=1u $ unit
XRstep96 tap96 tap95 vss rppd w=8u l=1u $ unit
XRstep95 tap95 tap94 vss rppd w=8u l=1u $ unit
XRstep94 tap94 tap93 vss rppd w=8u l=1u $ unit
XRstep93 tap93 tap92 vss rppd w=8u l=1u $ unit
XRstep92 tap92 tap91 vss rppd w=8u l=1u $ unit
XRstep91 tap91 tap90 vss rppd w=8u l=1u $ unit
XRstep90 tap90 tap89 vss rppd w=8u l=1u $ unit
XRstep89 tap89 tap88 vss rppd w=8u l=1u $ unit
XRstep88 tap88 tap87 vss rppd w=8u l=1u $ unit
XRstep87 tap87 tap86 vss rppd w=8u l=1u $ unit
XRstep86 tap86 tap85 vss rppd w=8u l=1u $ unit
XRstep85 tap85 tap84 vss rppd w=8u l=1u $ unit
XRstep84 tap84 tap83 vss rppd w=8u l=1u $ unit
XRstep83 tap83 tap82 vss rppd w=8u l=1u $ unit
XRstep82 tap82 tap81 vss rppd w=8u l=1u $ unit
XRstep81 tap81 tap80 vss rppd w=8u l=1u $ unit
XRstep80 tap80 tap79 vss rppd w=8u l=1u $ unit
XRstep79 tap79 tap78 vss rppd w=8u l=1u $ unit
XRstep78 tap78 tap77 vss rppd w=8u l=1u $ unit
XRstep77 tap77 tap76 vss rppd w=8u l=1u $ unit
XRstep76 tap76 tap75 vss rppd w=8u l=1u $ unit
XRstep75 tap75 tap74 vss rppd w=8u l=1u $ unit
XRstep74 tap74 tap73 vss rppd w=8u l=1u $ unit
XRstep73 tap73 tap72 vss rppd w=8u l=1u $ unit
XRstep72 tap72 tap71 vss rppd w=8u l=1u $ unit
XRstep71 tap71 tap70 vss rppd w=8u l=1u $ unit
XRstep70 tap70 tap69 vss rppd w=8u l=1u $ unit
XRstep69 tap69 tap68 vss rppd w=8u l=1u $ unit
XRstep68 tap68 tap67 vss rppd w=8u l=1u $ unit
XRstep67 tap67 tap66 vss rppd w=8u l=1u $ unit
XRstep66 tap66 tap65 vss rppd w=8u l=1u $ unit
XRstep65 tap65 tap64 vss rppd w=8u l=1u $ unit
XRstep64 tap64 tap63 vss rppd w=8u l=1u $ unit
XRstep63 tap63 tap62 vss rppd w=8u l=1u $ unit
XRstep62 tap62 tap61 vss rppd w=8u l=1u $ unit
XRstep61 tap61 tap60 vss rppd w=8u l=1u $ unit
XRstep60 tap60 tap59 vss rppd w=8u l=1u $ unit
XRstep59 tap59 tap58 vss rppd w=8u l=1u $ unit
XRstep58 tap58 tap57 vss rppd w=8u l=1u $ unit
XRstep57 tap57 tap56 vss rppd w=8u l=1u $ unit
XRstep56 tap56 tap55 vss rppd w=8u l=1u $ unit
XRstep55 tap55 tap54 vss rppd w=8u l=1u $ unit
XRstep54 tap54 tap53 vss rppd w=8u l=1u $ unit
XRstep53 tap53 tap52 vss rppd w=8u l=1u $ unit
XRstep52 tap52 tap51 vss rppd w=8u l=1u $ unit
XRstep51 tap51 tap50 vss rppd w=8u l=1u $ unit
XRstep50 tap50 tap49 vss rppd w=8u l=1u $ unit
XRstep49 tap49 tap48 vss rppd w=8u l=1u $ unit
XRstep48 tap48 tap47 vss rppd w=8u l=1u $ unit
XRstep47 tap47 tap46 vss rppd w=8u l=1u $ unit
XRstep46 tap46 tap45 vss rppd w=8u l=1u $ unit
XRstep45 tap45 tap44 vss rppd w=8u l=1u $ unit
XRstep44 tap44 tap43 vss rppd w=8u l=1u $ unit
XRstep43 tap43 tap42 vss rppd w=8u l=1u $ unit
XRstep42 tap42 tap41 vss rppd w=8u l=1u $ unit
XRstep41 tap41 tap40 vss rppd w=8u l=1u $ unit
XRstep40 tap40 tap39 vss rppd w=8u l=1u $ unit
XRstep39 tap39 tap38 vss rppd w=8u l=1u $ unit
XRstep38 tap38 tap37 vss rppd w=8u l=1u $ unit
XRstep37 tap37 tap36 vss rppd w=8u l=1u $ unit
XRstep36 tap36 tap35 vss rppd w=8u l=1u $ unit
XRstep35 tap35 tap34 vss rppd w=8u l=1u $ unit
XRstep34 tap34 tap33 vss rppd w=8u l=1u $ unit
XRstep33 tap33 tap32 vss rppd w=8u l=1u $ unit
XRstep32 tap32 tap31 vss rppd w=8u l=1u $ unit
XRstep31 tap31 tap30 vss rppd w=8u l=1u $ unit
XRstep30 tap30 tap29 vss rppd w=8u l=1u $ unit
XRstep29 tap29 tap28 vss rppd w=8u l=1u $ unit
XRstep28 tap28 tap27 vss rppd w=8u l=1u $ unit
XRstep27 tap27 tap26 vss rppd w=8u l=1u $ unit
XRstep26 tap26 tap25 vss rppd w=8u l=1u $ unit
XRstep25 tap25 tap24 vss rppd w=8u l=1u $ unit
XRstep24 tap24 tap23 vss rppd w=8u l=1u $ unit
XRstep23 tap23 tap22 vss rppd w=8u l=1u $ unit
XRstep22 tap22 tap21 vss rppd w=8u l=1u $ unit
XRstep21 tap21 tap20 vss rppd w=8u l=1u $ unit
XRstep20 tap20 tap19 vss rppd w=8u l=1u $ unit
XRstep19 tap19 tap18 vss rppd w=8u l=1u $ unit
XRstep18 tap18 tap17 vss rppd w=8u l=1u $ unit
XRstep17 tap17 tap16 vss rppd w=8u l=1u $ unit
XRstep16 tap16 tap15 vss rppd w=8u l=1u $ unit
XRstep15 tap15 tap14 vss rppd w=8u l=1u $ unit
XRstep14 tap14 tap13 vss rppd w=8u l=1u $ unit
XRstep13 tap13 tap12 vss rppd w=8u l=1u $ unit
XRstep12 tap12 tap11 vss rppd w=8u l=1u $ unit
XRstep11 tap11 tap10 vss rppd w=8u l=1u $ unit
XRstep10 tap10 tap9 vss rppd w=8u l=1u $ unit
XRstep9 tap9 tap8 vss rppd w=8u l=1u $ unit
XRstep8 tap8 tap7 vss rppd w=8u l=1u $ unit
XRstep7 tap7 tap6 vss rppd w=8u l=1u $ unit
XRstep6 tap6 tap5 vss rppd w=8u l=1u $ unit
XRstep5 tap5 tap4 vss rppd w=8u l=1u $ unit
XRstep4 tap4 tap3 vss rppd w=8u l=1u $ unit
XRstep3 tap3 tap2 vss rppd w=8u l=1u $ unit
XRstep2 tap2 tap1 vss rppd w=8u l=1u $ unit
XRstep1 tap1 tap0 vss rppd w=8u l=1u $ unit

* BOTTOM
XRbottom1 tap0 bottom1 vss rppd w=8u l=1u $ eight units put tap0 at 32 mV
XRbottom2 bottom1 bottom2 vss rppd w=8u l=1u $ unit
XRbottom3 bottom2 bottom3 vss rppd w=8u l=1u $ unit
XRbottom4 bottom3 bottom4 vss rppd w=8u l=1u $ unit
XRbottom5 bottom4 bottom5 vss rppd w=8u l=1u $ unit
XRbottom6 bottom5 bottom6 vss rppd w=8u l=1u $ unit
XRbottom7 bottom6 bottom7 vss rppd w=8u l=1u $ unit
XRbottom8 bottom7 vss vss rppd w=8u l=1u $ unit

* TAP BUS
XWtap0 tap0 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap1 tap1 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap2 tap2 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap3 tap3 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap4 tap4 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap5 tap5 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap6 tap6 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap7 tap7 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap8 tap8 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap9 tap9 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap10 tap10 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap11 tap11 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap12 tap12 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap13 tap13 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap14 tap14 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap15 tap15 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap16 tap16 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap17 tap17 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap18 tap18 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap19 tap19 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap20 tap20 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap21 tap21 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap22 tap22 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap23 tap23 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap24 tap24 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap25 tap25 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap26 tap26 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap27 tap27 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap28 tap28 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap29 tap29 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap30 tap30 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap31 tap31 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap32 tap32 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap33 tap33 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap34 tap34 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap35 tap35 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap36 tap36 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap37 tap37 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap38 tap38 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap39 tap39 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap40 tap40 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap41 tap41 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap42 tap42 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap43 tap43 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap44 tap44 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap45 tap45 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap46 tap46 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap47 tap47 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap48 tap48 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap49 tap49 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap50 tap50 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap51 tap51 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap52 tap52 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap53 tap53 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap54 tap54 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap55 tap55 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap56 tap56 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap57 tap57 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap58 tap58 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap59 tap59 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap60 tap60 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap61 tap61 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap62 tap62 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap63 tap63 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap64 tap64 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap65 tap65 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap66 tap66 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap67 tap67 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap68 tap68 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap69 tap69 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap70 tap70 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap71 tap71 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap72 tap72 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap73 tap73 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap74 tap74 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap75 tap75 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap76 tap76 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap77 tap77 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap78 tap78 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap79 tap79 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap80 tap80 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap81 tap81 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap82 tap82 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap83 tap83 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap84 tap84 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap85 tap85 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap86 tap86 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap87 tap87 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap88 tap88 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap89 tap89 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap90 tap90 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap91 tap91 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap92 tap92 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap93 tap93 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap94 tap94 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap95 tap95 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap96 tap96 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap97 tap97 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap98 tap98 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap99 tap99 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap100 tap100 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap101 tap101 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap102 tap102 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap103 tap103 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap104 tap104 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap105 tap105 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap106 tap106 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap107 tap107 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap108 tap108 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap109 tap109 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap110 tap110 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap111 tap111 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap112 tap112 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap113 tap113 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap114 tap114 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap115 tap115 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap116 tap116 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap117 tap117 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap118 tap118 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap119 tap119 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap120 tap120 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap121 tap121 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap122 tap122 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap123 tap123 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap124 tap124 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap125 tap125 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap126 tap126 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare
XWtap127 tap127 vss cparasitic c=159f $ 1.06 mm along the 16 lanes and the spare

.ends vref_ladder
