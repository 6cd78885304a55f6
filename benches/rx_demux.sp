sampler pair, dividers and demultiplexer tree on a 2 Gb/s PRBS7
.param vref_level=0.278
.param rvref=10k
.param tck=2.1n
.param trelease=5.25n
.param tstop=80n
.include header.spice
.include cells.spice
.include params.spice
.option klu
.include lane/lane_rx.spice

* BENCH CLOCK DRIVER
* Two inverters stand in for the deskew output stage.
.subckt bench_clkbuf in out supply vss
XMap mid in supply supply sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp out mid supply supply sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMbn out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
* Released in the middle of a ck low phase.
Vrstb rstbsrc 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
Rrstb rstbsrc rstb 1k

* PAD
* The PRBS source with its 50 ohm comes in through params.spice.
Xesd pad supply 0 pad_esd
Xterm pad 0 rx_term

* VREF
Vvref0 vref0src 0 {vref_level}
Rvref0 vref0src vref0 {rvref}
XChold0 vref0 0 cap_cmim w=36.5u l=36.5u
Vvref1 vref1src 0 {vref_level}
Rvref1 vref1src vref1 {rvref}
XChold1 vref1 0 cap_cmim w=36.5u l=36.5u

* DEVICE UNDER TEST
Xback pad vref0 vref1 ck ckb rstb q0 q1 q2 q3 q4 q5 q6 q7 ck4 supply 0 lane_rx_back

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
let back_supply_ua = -iavg * 1e6
print back_supply_ua
wrdata rx_demux_waves.txt v(ck4) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(pad) v(ck) v(ckb) v(xback.xsampler.reset0) v(xback.xsampler.reset1) v(xback.xsampler.dec0) v(xback.xsampler.dec1) v(xback.even) v(xback.odd) v(xback.ck2) v(xback.ck4i) v(xback.even0) v(xback.even1) v(xback.odd0) v(xback.odd1) v(supply)
.endc
.end
