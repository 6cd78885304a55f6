lane RX with pad, vref muxes, deskew, samplers and demultiplexers on a 2 Gb/s PRBS7
.param code_a=62
.param code_b=62
.param deskew_code=64
.param tck=2.1n
.param trelease=5.25n
.param tstop=80n
.include header.spice
.include cells.spice
.include params.spice
.option klu
.include lane/lane_rx.spice

* BENCH CLOCK DRIVER
* Two inverters stand in for the end of the RX clock spine.
.subckt bench_clkbuf in out supply vss
XMap mid in supply supply sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp out mid supply supply sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMbn out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends bench_clkbuf

* SUPPLIES
Vdut supply 0 {vdd}
Vbench vddb 0 {vdd}

* CLOCKS
Vck cksrc 0 pulse(0 {vdd} {tck-20p} 40p 40p 460p 1n)
Vckb ckbsrc 0 pulse({vdd} 0 {tck-20p} 40p 40p 460p 1n)
Rck cksrc ckin 50
Rckb ckbsrc ckbin 50
Xckbuf ckin ck vddb 0 bench_clkbuf
Xckbbuf ckbin ckb vddb 0 bench_clkbuf

* RESET
Vrstb rstbsrc 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
Rrstb rstbsrc rstb 1k

* CODES FROM THE LOGIC
Vsela0 sa0 0 {vdd*(floor(code_a/1)-2*floor(code_a/2))}
Vsela1 sa1 0 {vdd*(floor(code_a/2)-2*floor(code_a/4))}
Vsela2 sa2 0 {vdd*(floor(code_a/4)-2*floor(code_a/8))}
Vsela3 sa3 0 {vdd*(floor(code_a/8)-2*floor(code_a/16))}
Vsela4 sa4 0 {vdd*(floor(code_a/16)-2*floor(code_a/32))}
Vsela5 sa5 0 {vdd*(floor(code_a/32)-2*floor(code_a/64))}
Vsela6 sa6 0 {vdd*(floor(code_a/64)-2*floor(code_a/128))}
Vselb0 sb0 0 {vdd*(floor(code_b/1)-2*floor(code_b/2))}
Vselb1 sb1 0 {vdd*(floor(code_b/2)-2*floor(code_b/4))}
Vselb2 sb2 0 {vdd*(floor(code_b/4)-2*floor(code_b/8))}
Vselb3 sb3 0 {vdd*(floor(code_b/8)-2*floor(code_b/16))}
Vselb4 sb4 0 {vdd*(floor(code_b/16)-2*floor(code_b/32))}
Vselb5 sb5 0 {vdd*(floor(code_b/32)-2*floor(code_b/64))}
Vselb6 sb6 0 {vdd*(floor(code_b/64)-2*floor(code_b/128))}
Vcode0 sc0 0 {vdd*(floor(deskew_code/1)-2*floor(deskew_code/2))}
Vcode1 sc1 0 {vdd*(floor(deskew_code/2)-2*floor(deskew_code/4))}
Vcode2 sc2 0 {vdd*(floor(deskew_code/4)-2*floor(deskew_code/8))}
Vcode3 sc3 0 {vdd*(floor(deskew_code/8)-2*floor(deskew_code/16))}
Vcode4 sc4 0 {vdd*(floor(deskew_code/16)-2*floor(deskew_code/32))}
Vcode5 sc5 0 {vdd*(floor(deskew_code/32)-2*floor(deskew_code/64))}
Vcode6 sc6 0 {vdd*(floor(deskew_code/64)-2*floor(deskew_code/128))}
Rsela0 sa0 sela0 1k
Rsela1 sa1 sela1 1k
Rsela2 sa2 sela2 1k
Rsela3 sa3 sela3 1k
Rsela4 sa4 sela4 1k
Rsela5 sa5 sela5 1k
Rsela6 sa6 sela6 1k
Rselb0 sb0 selb0 1k
Rselb1 sb1 selb1 1k
Rselb2 sb2 selb2 1k
Rselb3 sb3 selb3 1k
Rselb4 sb4 selb4 1k
Rselb5 sb5 selb5 1k
Rselb6 sb6 selb6 1k
Rcode0 sc0 code0 1k
Rcode1 sc1 code1 1k
Rcode2 sc2 code2 1k
Rcode3 sc3 code3 1k
Rcode4 sc4 code4 1k
Rcode5 sc5 code5 1k
Rcode6 sc6 code6 1k
Rcoarse 0 coarse 1k

* VREF LADDER
Xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96
+ tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124
+ tap125 tap126 tap127 supply 0 vref_ladder

* PAD
* The PRBS source with its 50 ohm comes in through params.spice.

* DEVICE UNDER TEST
Xlane pad tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79
+ tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95
+ tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109
+ tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123
+ tap124 tap125 tap126 tap127 sela0 sela1 sela2 sela3 sela4 sela5 sela6 selb0 selb1 selb2 selb3
+ selb4 selb5 selb6 code0 code1 code2 code3 code4 code5 code6 coarse ck ckb rstb q0 q1 q2 q3 q4 q5 q6
+ q7 ck4 supply 0 lane_rx

* LOADS
* Gate equivalents of a flop input in the logic.
XMload0p vddb q0 vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload0n 0 q0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMload1p vddb q1 vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload1n 0 q1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMload2p vddb q2 vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload2n 0 q2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMload3p vddb q3 vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload3n 0 q3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMload4p vddb q4 vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload4n 0 q4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMload5p vddb q5 vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload5n 0 q5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMload6p vddb q6 vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload6n 0 q6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMload7p vddb q7 vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMload7n 0 q7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMloadckp vddb ck4 vddb vddb sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMloadckn 0 ck4 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.tran 5p {tstop}
.option method=gear maxstep=20p

.control
run
meas tran iavg avg i(vdut) from=20n to=60n
let lane_supply_ua = -iavg * 1e6
print lane_supply_ua
wrdata lane_rx_waves.txt v(ck4) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(pad) v(xlane.cklane) v(xlane.ckblane) v(xlane.xback.xsampler.reset0) v(xlane.xback.xsampler.reset1) v(xlane.xback.xsampler.dec0) v(xlane.xback.xsampler.dec1) v(xlane.xback.even) v(xlane.xback.odd) v(xlane.xback.ck2) v(xlane.xback.ck4i) v(xlane.xback.even0) v(xlane.xback.even1) v(xlane.xback.odd0) v(xlane.xback.odd1) v(supply) v(xlane.vref0) v(xlane.vref1)
.endc
.end
