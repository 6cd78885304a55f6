.subckt lane_rx_back din vref0 vref1 ck ckb rstb q0 q1 q2 q3 q4 q5 q6 q7 ck4 vpwr vss

* INPUT PROTECTION
* The secondary at the sampler end of the data wire, and a twin of it in each Vref input at the
* gate, so that the StrongARMs' common-mode kick meets the same resistor and shunt on both
* inputs; the hold capacitors stay on the multiplexer side.
Xsecondary din din_gate vpwr vss esd_secondary w=2u
Xvref0_twin vref0 vref0_gate vpwr vss esd_secondary w=2u
Xvref1_twin vref1 vref1_gate vpwr vss esd_secondary w=2u

* SAMPLERS
Xsampler din_gate vref0_gate vref1_gate ck ckb even odd vpwr vss sampler_pair

* DIVIDERS
Xclkdiv ck ckb rstb ck2 ck2b ck4i ck4ib vpwr vss rx_clkdiv

* FIRST DEMULTIPLEXER STAGE
Xfirst0 even ck2 ck2b even0 even1 vpwr vss rx_demux2
Xfirst1 odd ck2 ck2b odd0 odd1 vpwr vss rx_demux2

* SECOND DEMULTIPLEXER STAGE
* Outputs are named by the serial position of their bit in the eight-bit word.
Xsecond0 even0 ck4i ck4ib q0 q4 vpwr vss rx_demux2
Xsecond1 odd0 ck4i ck4ib q1 q5 vpwr vss rx_demux2
Xsecond2 even1 ck4i ck4ib q2 q6 vpwr vss rx_demux2
Xsecond3 odd1 ck4i ck4ib q3 q7 vpwr vss rx_demux2

* CK4 BUFFER
XMck4ap ck4m ck4i vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small load on the divider output
XMck4an ck4m ck4i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of the PMOS
XMck4bp ck4 ck4m vpwr vpwr sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 100 um to the logic and its flops
XMck4bn ck4 ck4m vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ half of the PMOS

* WIRES
XWdin din vss cparasitic c=15f $ 100 um from the pad to the samplers
XWvref0 vref0 vss cparasitic c=4.5f $ 30 um from the mux
XWvref1 vref1 vss cparasitic c=4.5f $ 30 um from the mux
XWck ck vss cparasitic c=6f $ 40 um from the deskew cell
XWckb ckb vss cparasitic c=6f $ 40 um from the deskew cell
XWeven even vss cparasitic c=3f $ 20 um
XWodd odd vss cparasitic c=3f $ 20 um
XWck2 ck2 vss cparasitic c=4.5f $ 30 um to two demultiplexers
XWck2b ck2b vss cparasitic c=4.5f $ 30 um to two demultiplexers
XWck4i ck4i vss cparasitic c=9f $ 60 um, one lane pitch, to four demultiplexers
XWck4ib ck4ib vss cparasitic c=9f $ 60 um, one lane pitch, to four demultiplexers
XWeven0 even0 vss cparasitic c=4.5f $ 30 um
XWeven1 even1 vss cparasitic c=4.5f $ 30 um
XWodd0 odd0 vss cparasitic c=4.5f $ 30 um
XWodd1 odd1 vss cparasitic c=4.5f $ 30 um
XWq0 q0 vss cparasitic c=15f $ 100 um to the logic
XWq1 q1 vss cparasitic c=15f $ 100 um to the logic
XWq2 q2 vss cparasitic c=15f $ 100 um to the logic
XWq3 q3 vss cparasitic c=15f $ 100 um to the logic
XWq4 q4 vss cparasitic c=15f $ 100 um to the logic
XWq5 q5 vss cparasitic c=15f $ 100 um to the logic
XWq6 q6 vss cparasitic c=15f $ 100 um to the logic
XWq7 q7 vss cparasitic c=15f $ 100 um to the logic
XWck4 ck4 vss cparasitic c=15f $ 100 um to the logic
.ends lane_rx_back

.subckt lane_rx pad tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46
+ tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62
+ tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78
+ tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94
+ tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108
+ tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122
+ tap123 tap124 tap125 tap126 tap127 sela0 sela1 sela2 sela3 sela4 sela5 sela6 selb0 selb1 selb2
+ selb3 selb4 selb5 selb6 code0 code1 code2 code3 code4 code5 code6 coarse ck ckb rstb q0 q1 q2 q3 q4
+ q5 q6 q7 ck4 vpwr vss

* PAD
Xesd pad vpwr vss pad_esd
Xterm pad vss rx_term

* VREF SELECTION
Xmux0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96
+ tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124
+ tap125 tap126 tap127 sela0 sela1 sela2 sela3 sela4 sela5 sela6 vref0 vpwr vss vref_mux
Xmux1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96
+ tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124
+ tap125 tap126 tap127 selb0 selb1 selb2 selb3 selb4 selb5 selb6 vref1 vpwr vss vref_mux

* DESKEW
Xdeskew ck ckb code0 code1 code2 code3 code4 code5 code6 coarse cklane ckblane vpwr vss deskew

* BACK END
Xback pad vref0 vref1 cklane ckblane rstb q0 q1 q2 q3 q4 q5 q6 q7 ck4 vpwr vss lane_rx_back

* WIRES
* The tap bus and the clock spine pass the lane once, one 60 um pitch each.
XWck ck vss cparasitic c=9f $ 60 um of spine
XWckb ckb vss cparasitic c=9f $ 60 um of spine
XWtap0 tap0 vss cparasitic c=9f $ 60 um of tap bus
XWtap1 tap1 vss cparasitic c=9f $ 60 um of tap bus
XWtap2 tap2 vss cparasitic c=9f $ 60 um of tap bus
XWtap3 tap3 vss cparasitic c=9f $ 60 um of tap bus
XWtap4 tap4 vss cparasitic c=9f $ 60 um of tap bus
XWtap5 tap5 vss cparasitic c=9f $ 60 um of tap bus
XWtap6 tap6 vss cparasitic c=9f $ 60 um of tap bus
XWtap7 tap7 vss cparasitic c=9f $ 60 um of tap bus
XWtap8 tap8 vss cparasitic c=9f $ 60 um of tap bus
XWtap9 tap9 vss cparasitic c=9f $ 60 um of tap bus
XWtap10 tap10 vss cparasitic c=9f $ 60 um of tap bus
XWtap11 tap11 vss cparasitic c=9f $ 60 um of tap bus
XWtap12 tap12 vss cparasitic c=9f $ 60 um of tap bus
XWtap13 tap13 vss cparasitic c=9f $ 60 um of tap bus
XWtap14 tap14 vss cparasitic c=9f $ 60 um of tap bus
XWtap15 tap15 vss cparasitic c=9f $ 60 um of tap bus
XWtap16 tap16 vss cparasitic c=9f $ 60 um of tap bus
XWtap17 tap17 vss cparasitic c=9f $ 60 um of tap bus
XWtap18 tap18 vss cparasitic c=9f $ 60 um of tap bus
XWtap19 tap19 vss cparasitic c=9f $ 60 um of tap bus
XWtap20 tap20 vss cparasitic c=9f $ 60 um of tap bus
XWtap21 tap21 vss cparasitic c=9f $ 60 um of tap bus
XWtap22 tap22 vss cparasitic c=9f $ 60 um of tap bus
XWtap23 tap23 vss cparasitic c=9f $ 60 um of tap bus
XWtap24 tap24 vss cparasitic c=9f $ 60 um of tap bus
XWtap25 tap25 vss cparasitic c=9f $ 60 um of tap bus
XWtap26 tap26 vss cparasitic c=9f $ 60 um of tap bus
XWtap27 tap27 vss cparasitic c=9f $ 60 um of tap bus
XWtap28 tap28 vss cparasitic c=9f $ 60 um of tap bus
XWtap29 tap29 vss cparasitic c=9f $ 60 um of tap bus
XWtap30 tap30 vss cparasitic c=9f $ 60 um of tap bus
XWtap31 tap31 vss cparasitic c=9f $ 60 um of tap bus
XWtap32 tap32 vss cparasitic c=9f $ 60 um of tap bus
XWtap33 tap33 vss cparasitic c=9f $ 60 um of tap bus
XWtap34 tap34 vss cparasitic c=9f $ 60 um of tap bus
XWtap35 tap35 vss cparasitic c=9f $ 60 um of tap bus
XWtap36 tap36 vss cparasitic c=9f $ 60 um of tap bus
XWtap37 tap37 vss cparasitic c=9f $ 60 um of tap bus
XWtap38 tap38 vss cparasitic c=9f $ 60 um of tap bus
XWtap39 tap39 vss cparasitic c=9f $ 60 um of tap bus
XWtap40 tap40 vss cparasitic c=9f $ 60 um of tap bus
XWtap41 tap41 vss cparasitic c=9f $ 60 um of tap bus
XWtap42 tap42 vss cparasitic c=9f $ 60 um of tap bus
XWtap43 tap43 vss cparasitic c=9f $ 60 um of tap bus
XWtap44 tap44 vss cparasitic c=9f $ 60 um of tap bus
XWtap45 tap45 vss cparasitic c=9f $ 60 um of tap bus
XWtap46 tap46 vss cparasitic c=9f $ 60 um of tap bus
XWtap47 tap47 vss cparasitic c=9f $ 60 um of tap bus
XWtap48 tap48 vss cparasitic c=9f $ 60 um of tap bus
XWtap49 tap49 vss cparasitic c=9f $ 60 um of tap bus
XWtap50 tap50 vss cparasitic c=9f $ 60 um of tap bus
XWtap51 tap51 vss cparasitic c=9f $ 60 um of tap bus
XWtap52 tap52 vss cparasitic c=9f $ 60 um of tap bus
XWtap53 tap53 vss cparasitic c=9f $ 60 um of tap bus
XWtap54 tap54 vss cparasitic c=9f $ 60 um of tap bus
XWtap55 tap55 vss cparasitic c=9f $ 60 um of tap bus
XWtap56 tap56 vss cparasitic c=9f $ 60 um of tap bus
XWtap57 tap57 vss cparasitic c=9f $ 60 um of tap bus
XWtap58 tap58 vss cparasitic c=9f $ 60 um of tap bus
XWtap59 tap59 vss cparasitic c=9f $ 60 um of tap bus
XWtap60 tap60 vss cparasitic c=9f $ 60 um of tap bus
XWtap61 tap61 vss cparasitic c=9f $ 60 um of tap bus
XWtap62 tap62 vss cparasitic c=9f $ 60 um of tap bus
XWtap63 tap63 vss cparasitic c=9f $ 60 um of tap bus
XWtap64 tap64 vss cparasitic c=9f $ 60 um of tap bus
XWtap65 tap65 vss cparasitic c=9f $ 60 um of tap bus
XWtap66 tap66 vss cparasitic c=9f $ 60 um of tap bus
XWtap67 tap67 vss cparasitic c=9f $ 60 um of tap bus
XWtap68 tap68 vss cparasitic c=9f $ 60 um of tap bus
XWtap69 tap69 vss cparasitic c=9f $ 60 um of tap bus
XWtap70 tap70 vss cparasitic c=9f $ 60 um of tap bus
XWtap71 tap71 vss cparasitic c=9f $ 60 um of tap bus
XWtap72 tap72 vss cparasitic c=9f $ 60 um of tap bus
XWtap73 tap73 vss cparasitic c=9f $ 60 um of tap bus
XWtap74 tap74 vss cparasitic c=9f $ 60 um of tap bus
XWtap75 tap75 vss cparasitic c=9f $ 60 um of tap bus
XWtap76 tap76 vss cparasitic c=9f $ 60 um of tap bus
XWtap77 tap77 vss cparasitic c=9f $ 60 um of tap bus
XWtap78 tap78 vss cparasitic c=9f $ 60 um of tap bus
XWtap79 tap79 vss cparasitic c=9f $ 60 um of tap bus
XWtap80 tap80 vss cparasitic c=9f $ 60 um of tap bus
XWtap81 tap81 vss cparasitic c=9f $ 60 um of tap bus
XWtap82 tap82 vss cparasitic c=9f $ 60 um of tap bus
XWtap83 tap83 vss cparasitic c=9f $ 60 um of tap bus
XWtap84 tap84 vss cparasitic c=9f $ 60 um of tap bus
XWtap85 tap85 vss cparasitic c=9f $ 60 um of tap bus
XWtap86 tap86 vss cparasitic c=9f $ 60 um of tap bus
XWtap87 tap87 vss cparasitic c=9f $ 60 um of tap bus
XWtap88 tap88 vss cparasitic c=9f $ 60 um of tap bus
XWtap89 tap89 vss cparasitic c=9f $ 60 um of tap bus
XWtap90 tap90 vss cparasitic c=9f $ 60 um of tap bus
XWtap91 tap91 vss cparasitic c=9f $ 60 um of tap bus
XWtap92 tap92 vss cparasitic c=9f $ 60 um of tap bus
XWtap93 tap93 vss cparasitic c=9f $ 60 um of tap bus
XWtap94 tap94 vss cparasitic c=9f $ 60 um of tap bus
XWtap95 tap95 vss cparasitic c=9f $ 60 um of tap bus
XWtap96 tap96 vss cparasitic c=9f $ 60 um of tap bus
XWtap97 tap97 vss cparasitic c=9f $ 60 um of tap bus
XWtap98 tap98 vss cparasitic c=9f $ 60 um of tap bus
XWtap99 tap99 vss cparasitic c=9f $ 60 um of tap bus
XWtap100 tap100 vss cparasitic c=9f $ 60 um of tap bus
XWtap101 tap101 vss cparasitic c=9f $ 60 um of tap bus
XWtap102 tap102 vss cparasitic c=9f $ 60 um of tap bus
XWtap103 tap103 vss cparasitic c=9f $ 60 um of tap bus
XWtap104 tap104 vss cparasitic c=9f $ 60 um of tap bus
XWtap105 tap105 vss cparasitic c=9f $ 60 um of tap bus
XWtap106 tap106 vss cparasitic c=9f $ 60 um of tap bus
XWtap107 tap107 vss cparasitic c=9f $ 60 um of tap bus
XWtap108 tap108 vss cparasitic c=9f $ 60 um of tap bus
XWtap109 tap109 vss cparasitic c=9f $ 60 um of tap bus
XWtap110 tap110 vss cparasitic c=9f $ 60 um of tap bus
XWtap111 tap111 vss cparasitic c=9f $ 60 um of tap bus
XWtap112 tap112 vss cparasitic c=9f $ 60 um of tap bus
XWtap113 tap113 vss cparasitic c=9f $ 60 um of tap bus
XWtap114 tap114 vss cparasitic c=9f $ 60 um of tap bus
XWtap115 tap115 vss cparasitic c=9f $ 60 um of tap bus
XWtap116 tap116 vss cparasitic c=9f $ 60 um of tap bus
XWtap117 tap117 vss cparasitic c=9f $ 60 um of tap bus
XWtap118 tap118 vss cparasitic c=9f $ 60 um of tap bus
XWtap119 tap119 vss cparasitic c=9f $ 60 um of tap bus
XWtap120 tap120 vss cparasitic c=9f $ 60 um of tap bus
XWtap121 tap121 vss cparasitic c=9f $ 60 um of tap bus
XWtap122 tap122 vss cparasitic c=9f $ 60 um of tap bus
XWtap123 tap123 vss cparasitic c=9f $ 60 um of tap bus
XWtap124 tap124 vss cparasitic c=9f $ 60 um of tap bus
XWtap125 tap125 vss cparasitic c=9f $ 60 um of tap bus
XWtap126 tap126 vss cparasitic c=9f $ 60 um of tap bus
XWtap127 tap127 vss cparasitic c=9f $ 60 um of tap bus
.ends lane_rx
