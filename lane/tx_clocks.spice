.subckt tx_clocks ckin rstb ck ckb ck2 ck2b ck4 ck4b ck8 vdd vss

Xbuffer ckin ck ckb vdd vss tx_clkbuf
Xdivider ck ckb rstb ck2 ck2b ck4 ck4b ck8 vdd vss tx_clkdiv

* WIRES
XWckin ckin vss cparasitic c=15f $ 100 um from the clock pad
XWrstb rstb vss cparasitic c=15f $ 100 um from the reset logic
XWck ck vss cparasitic c=3f $ 20 um buffer to divider
XWckb ckb vss cparasitic c=3f $ 20 um buffer to divider

.ends tx_clocks

* Clock loads of lanes that a bench does not build, gate for gate as in tx_mux2 and
* tx_mux2_last, with the spine and the stub of each lane. last counts last stages on
* ck and ckb, lanes counts serializers on ck2 and ck4.
.subckt tx_clock_load ck ckb ck2 ck2b ck4 ck4b ck8 vdd vss last=1 lanes=1

* LAST STAGES
XMckn vss ck vss vss sg13_lv_nmos w=3.1u l=0.13u ng=1 m={last} as=1.054p ad=1.054p ps=6.88u pd=6.88u $ four pass gates on each phase
XMckp vdd ck vdd vdd sg13_lv_pmos w=9.3u l=0.13u ng=1 m={last} as=3.162p ad=3.162p ps=19.28u pd=19.28u
XMckbn vss ckb vss vss sg13_lv_nmos w=4.3u l=0.13u ng=1 m={last} as=1.462p ad=1.462p ps=9.28u pd=9.28u
XMckbp vdd ckb vdd vdd sg13_lv_pmos w=6.6u l=0.13u ng=1 m={last} as=2.244p ad=2.244p ps=13.88u pd=13.88u
XWck ck vss cparasitic c={last*15f} $ 60 um of spine and 40 um of stub a lane
XWckb ckb vss cparasitic c={last*15f}

* 4:2 STAGES
XMck2n vss ck2 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m={2*lanes} as=0.442p ad=0.442p ps=3.28u pd=3.28u $ three pass gates a phase, two muxes a lane
XMck2p vdd ck2 vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m={2*lanes} as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMck2bn vss ck2b vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m={2*lanes} as=0.442p ad=0.442p ps=3.28u pd=3.28u
XMck2bp vdd ck2b vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m={2*lanes} as=0.782p ad=0.782p ps=5.28u pd=5.28u
XWck2 ck2 vss cparasitic c={lanes*15f}
XWck2b ck2b vss cparasitic c={lanes*15f}

* 8:4 STAGES
XMck4n vss ck4 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m={4*lanes} as=0.442p ad=0.442p ps=3.28u pd=3.28u $ four muxes a lane
XMck4p vdd ck4 vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m={4*lanes} as=0.782p ad=0.782p ps=5.28u pd=5.28u
XMck4bn vss ck4b vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 m={4*lanes} as=0.442p ad=0.442p ps=3.28u pd=3.28u
XMck4bp vdd ck4b vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m={4*lanes} as=0.782p ad=0.782p ps=5.28u pd=5.28u
XWck4 ck4 vss cparasitic c={lanes*15f}
XWck4b ck4b vss cparasitic c={lanes*15f}

* LOGIC CLOCK ROOT
XMck8n vss ck8 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ first buffer of the logic clock tree
XMck8p vdd ck8 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XWck8 ck8 vss cparasitic c=150f $ 1 mm to the logic

.ends tx_clock_load
