.subckt rx_clkdiv ck ckb rstb ck2 ck2b ck4 ck4b vdd vss

* DIVIDE BY 2, MASTER OPEN WHILE CK IS LOW
XMm2ap m2p tog2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, data PMOS
XMm2bp m2x ck m2p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, clock PMOS
XMm2cn m2x ckb m2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, clock NMOS
XMm2dn m2n tog2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, data NMOS
XMm2ep m2 m2x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND with rstb
XMm2fp m2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND with rstb
XMm2gn m2 m2x m2r vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMm2hn m2r rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMm2ip m2keepp m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, minimum drive
XMm2jp m2x ckb m2keepp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper on while ck is high
XMm2kn m2x ck m2keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while ck is high
XMm2ln m2keepn m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum drive

* DIVIDE BY 2, SLAVE OPEN WHILE CK IS HIGH
XMs2ap s2p m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, data PMOS
XMs2bp s2x ckb s2p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, clock PMOS
XMs2cn s2x ck s2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, clock NMOS
XMs2dn s2n m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, data NMOS
XMs2ep s2 s2x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND with rstb
XMs2fp s2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND with rstb
XMs2gn s2 s2x s2r vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMs2hn s2r rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMs2ip s2keepp s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, minimum drive
XMs2jp s2x ck s2keepp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper on while ck is low
XMs2kn s2x ckb s2keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while ck is low
XMs2ln s2keepn s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum drive
XMt2p tog2 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ toggle feedback, also starts the ck2b delay
XMt2n tog2 s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ toggle feedback

* CK2 DELAY
* Four inverters hold ck2 and ck2b back by about 180 ps at tt, 270 ps at ss and 120 ps at ff,
* so that the first demultiplexers take the sampler outputs in the middle of their 1 ns window.
* The drawn pair's retiming moves its outputs late, and the forwarded clock's crosstalk jitter
* needs the margin on both sides.
XMs2d1p s2d1 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the flop output
XMs2d1n s2d1 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the PMOS
XWs2d1 s2d1 vss cparasitic c=1.5f $ 10 um to the next stage
XMs2d2p s2d2 s2d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2d2n s2d2 s2d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWs2d2 s2d2 vss cparasitic c=1.5f
XMs2d3p s2d3 s2d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2d3n s2d3 s2d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWs2d3 s2d3 vss cparasitic c=1.5f
XMs2d4p s2d4 s2d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small last stage, whose slow edge into the driver sets most of the delay
XMs2d4n s2d4 s2d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWs2d4 s2d4 vss cparasitic c=1.5f
XMtog2d1p tog2d1 tog2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtog2d1n tog2d1 tog2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWtog2d1 tog2d1 vss cparasitic c=1.5f
XMtog2d2p tog2d2 tog2d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtog2d2n tog2d2 tog2d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWtog2d2 tog2d2 vss cparasitic c=1.5f
XMtog2d3p tog2d3 tog2d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtog2d3n tog2d3 tog2d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWtog2d3 tog2d3 vss cparasitic c=1.5f
XMtog2d4p tog2d4 tog2d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMtog2d4n tog2d4 tog2d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWtog2d4 tog2d4 vss cparasitic c=1.5f

* CK2 DRIVERS
* ck2 comes from the delayed s2 and ck2b from the delayed tog2, one inverter later, so the weak
* cross-coupled pair pulls the two edges together.
XMc2p ck2 s2d4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two demultiplexers, the divide-by-4 and 30 um
XMc2n ck2 s2d4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ driver NMOS
XMc2bp ck2b tog2d4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two demultiplexers, the divide-by-4 and 30 um
XMc2bn ck2b tog2d4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ driver NMOS
XMx2ap ck2 ck2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ phase aligner, a quarter of the driver
XMx2an ck2 ck2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ phase aligner
XMx2bp ck2b ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ phase aligner
XMx2bn ck2b ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ phase aligner

* DIVIDE BY 4, MASTER OPEN WHILE CK2 IS HIGH
XMm4ap m4p tog4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, data PMOS
XMm4bp m4x ck2b m4p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, clock PMOS
XMm4cn m4x ck2 m4n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, clock NMOS
XMm4dn m4n tog4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, data NMOS
XMm4ep m4 m4x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND with rstb
XMm4fp m4 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND with rstb
XMm4gn m4 m4x m4r vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMm4hn m4r rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMm4ip m4keepp m4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, minimum drive
XMm4jp m4x ck2 m4keepp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper on while ck2 is low
XMm4kn m4x ck2b m4keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while ck2 is low
XMm4ln m4keepn m4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum drive

* DIVIDE BY 4, SLAVE OPEN WHILE CK2 IS LOW
XMs4ap s4p m4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, data PMOS
XMs4bp s4x ck2 s4p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, clock PMOS
XMs4cn s4x ck2b s4n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, clock NMOS
XMs4dn s4n m4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, data NMOS
XMs4ep s4 s4x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND with rstb
XMs4fp s4 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND with rstb
XMs4gn s4 s4x s4r vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMs4hn s4r rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMs4ip s4keepp s4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, minimum drive
XMs4jp s4x ck2b s4keepp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper on while ck2 is high
XMs4kn s4x ck2 s4keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while ck2 is high
XMs4ln s4keepn s4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum drive
XMt4p tog4 s4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ toggle feedback, also drives the ck4b driver
XMt4n tog4 s4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ toggle feedback

* CK4 DRIVERS
XMc4p ck4 s4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ four demultiplexers, the lane buffer and 60 um
XMc4n ck4 s4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ driver NMOS
XMc4bp ck4b tog4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ four demultiplexers and 60 um
XMc4bn ck4b tog4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ driver NMOS
XMx4ap ck4 ck4b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ phase aligner, a quarter of the driver
XMx4an ck4 ck4b vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ phase aligner
XMx4bp ck4b ck4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ phase aligner
XMx4bn ck4b ck4 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ phase aligner
.ends rx_clkdiv
