sampler pair systematic offset, din ramped slowly through vref
.param vref_level=0.278
.param span=20m
.param ramp_start=10n
.param ramp_time=200n
.param rvref=10k
.param tck=1.1n
.include header.spice
.include cells.spice
.include params.spice

* BENCH CLOCK DRIVER
* Two inverters stand in for the deskew output stage, so ck and ckb reach the
* pair with CMOS edges and drive strength.
.subckt bench_clkbuf in out vdd vss
XMap mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMbn out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bench_clkbuf

* SUPPLIES
Vdut vdd 0 {vdd}
Vbench vddb 0 {vdd}

* CLOCKS
Vck cksrc 0 pulse(0 {vdd} {tck-20p} 40p 40p 460p 1n)
Vckb ckbsrc 0 pulse({vdd} 0 {tck-20p} 40p 40p 460p 1n)
Rck cksrc ckin 50
Rckb ckbsrc ckbin 50
Xckbuf ckin ck vddb 0 bench_clkbuf
Xckbbuf ckbin ckb vddb 0 bench_clkbuf

* PAD
* The 50 ohm line and the 50 ohm termination in parallel give 25 ohm.
Vdin dinsrc 0 pwl(0 {vref_level-span} {ramp_start} {vref_level-span} {ramp_start+ramp_time} {vref_level+span})
Rdin dinsrc din 25
Xpad din vdd 0 pad_esd

* VREF
* rvref stands in for the mux tree and ladder, the 2 pF for the mux hold capacitor.
Vvref0 vref0src 0 {vref_level}
Rvref0 vref0src vref0 {rvref}
XChold0 vref0 0 cap_cmim w=36.5u l=36.5u
Vvref1 vref1src 0 {vref_level}
Rvref1 vref1src vref1 {rvref}
XChold1 vref1 0 cap_cmim w=36.5u l=36.5u

* DEVICE UNDER TEST
Xdut din vref0 vref1 ck ckb q0 q1 vdd 0 sampler_pair

* LOADS
XWq0 q0 0 cparasitic c=3f
XWq1 q1 0 cparasitic c=3f
* Gate equivalents of a demultiplexer input, two clocked inverter data pairs.
XMload0p vddb q0 vddb vddb sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMload0n 0 q0 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMload1p vddb q1 vddb vddb sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMload1n 0 q1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.tran 5p {ramp_start+ramp_time+2n}
.option method=gear maxstep=20p

.control
run
let vhalf = v(vdd)[0] / 2
meas tran tflip0 when v(q0)=$&vhalf rise=last
meas tran tflip1 when v(q1)=$&vhalf rise=last

* Sampler 0 decided on the ck edge 0.5 ns before the ckb edge that moved q0,
* sampler 1 on the ckb edge just before q1 moved. The ramp moves 0.2 mV a ns.
* Vref is taken as its mean over 10 ns, the level that the mux delivers.
let tsample0 = tflip0 - 0.8n
let tsample1 = tflip1 - 0.3n
meas tran din0 find v(din) at=$&tsample0
let tbefore0 = tsample0 - 10n
meas tran ref0 avg v(vref0) from=$&tbefore0 to=$&tsample0
meas tran din1 find v(din) at=$&tsample1
let tbefore1 = tsample1 - 10n
meas tran ref1 avg v(vref1) from=$&tbefore1 to=$&tsample1
let offset0_mv = (din0 - ref0) * 1e3
let offset1_mv = (din1 - ref1) * 1e3
print offset0_mv offset1_mv
.endc
.end
