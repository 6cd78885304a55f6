sampler pair resolution, delay, kickback and supply current at 1 GHz
.param vref_level=0.278
.param amp=5m
.param center=0
.param rvref=10k
.param tck=1.1n
.param dphase=0.6n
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
* Held at vref + center + amp until 12 ns for the kickback figures, then a
* 500 MHz square wave of +-amp about vref + center, where center can cancel a
* known offset. Its edges come dphase after a ck source edge, on the other
* sampler's sampling instant, so the sampler under test sees each level held
* for a whole period and the delay measures resolution alone.
Vdin dinsrc 0 pulse({vref_level+center+amp} {vref_level+center-amp} {tck+11n+dphase-25p} 50p 50p 950p 2n)
Rdin dinsrc din 25
Xpad din vdd 0 pad_esd

* VREF
Vvref0 vref0src 0 {vref_level}
Rvref0 vref0src vref0 {rvref}
XChold0 vref0 0 cap_cmim w=36.5u l=36.5u
Vvref1 vref1src 0 {vref_level}
Rvref1 vref1src vref1 {rvref}
XChold1 vref1 0 cap_cmim w=36.5u l=36.5u

* DEVICE UNDER TEST
Xdut din vref0 vref1 ck ckb q0 q1 vdd 0 sampler_pair

* LOADS
* Gate equivalents of a demultiplexer input, two clocked inverter data pairs.
XWq0 q0 0 cparasitic c=3f
XWq1 q1 0 cparasitic c=3f
XMload0p vddb q0 vddb vddb sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMload0n 0 q0 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMload1p vddb q1 vddb vddb sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMload1n 0 q1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.tran 5p 32n
.option method=gear maxstep=20p
.csparam tck={tck}

.control

* SAMPLER 0 RUN, DIN EDGES ON THE SAMPLER 1 INSTANTS
alterparam dphase=0.6n
reset
run
let vhalf = v(vdd)[0] / 2

* KICKBACK, DIN HELD
meas tran dinmax max v(din) from=8n to=12n
meas tran dinmin min v(din) from=8n to=12n
meas tran ref0max max v(vref0) from=8n to=12n
meas tran ref0min min v(vref0) from=8n to=12n
meas tran ref1max max v(vref1) from=8n to=12n
meas tran ref1min min v(vref1) from=8n to=12n
let kick_din_mv = (dinmax - dinmin) * 1e3
let kick_vref_mv = max(ref0max - ref0min, ref1max - ref1min) * 1e3

* SUPPLY
meas tran iavg avg i(vdut) from=14n to=32n
let supply_ua = -iavg * 1e6

* The ck edge at tck + 19 ns sees +amp and the one a ns later -amp. The
* decision must set the SR latch before the sampler's reset starts.
let tfirst = tck + 19n - 100p
let tsecond = tck + 20n - 100p
meas tran s0a trig v(ck) val=$&vhalf rise=1 td=$&tfirst targ v(xdut.dec0) val=$&vhalf cross=1 td=$&tfirst
meas tran s0b trig v(ck) val=$&vhalf rise=1 td=$&tsecond targ v(xdut.dec0) val=$&vhalf cross=1 td=$&tsecond
meas tran end0a when v(xdut.reset0)=$&vhalf rise=1 td=$&tfirst
meas tran end0b when v(xdut.reset0)=$&vhalf rise=1 td=$&tsecond
meas tran at0a when v(xdut.dec0)=$&vhalf cross=1 td=$&tfirst
meas tran at0b when v(xdut.dec0)=$&vhalf cross=1 td=$&tsecond
let clk_to_q0_ps = max(s0a, s0b) * 1e12
let resolve_margin0_ps = min(end0a - at0a, end0b - at0b) * 1e12

* PORT DELAYS
* q0 moves on the ckb edge 1.5 ns after its ck edge.
let tport = tck + 20.5n - 100p
let tportb = tck + 21.5n - 100p
meas tran p0a trig v(ckb) val=$&vhalf rise=1 td=$&tport targ v(q0) val=$&vhalf cross=1 td=$&tport
meas tran p0b trig v(ckb) val=$&vhalf rise=1 td=$&tportb targ v(q0) val=$&vhalf cross=1 td=$&tportb
let ckb_to_q0_ps = max(p0a, p0b) * 1e12
print clk_to_q0_ps resolve_margin0_ps ckb_to_q0_ps kick_vref_mv kick_din_mv supply_ua

* SAMPLER 1 RUN, DIN EDGES ON THE SAMPLER 0 INSTANTS
alterparam dphase=0.1n
reset
run
let vhalf = v(vdd)[0] / 2
let tfirstb = tck + 19.5n - 100p
let tsecondb = tck + 20.5n - 100p
meas tran s1a trig v(ckb) val=$&vhalf rise=1 td=$&tfirstb targ v(xdut.dec1) val=$&vhalf cross=1 td=$&tfirstb
meas tran s1b trig v(ckb) val=$&vhalf rise=1 td=$&tsecondb targ v(xdut.dec1) val=$&vhalf cross=1 td=$&tsecondb
meas tran end1a when v(xdut.reset1)=$&vhalf rise=1 td=$&tfirstb
meas tran end1b when v(xdut.reset1)=$&vhalf rise=1 td=$&tsecondb
meas tran at1a when v(xdut.dec1)=$&vhalf cross=1 td=$&tfirstb
meas tran at1b when v(xdut.dec1)=$&vhalf cross=1 td=$&tsecondb
let clk_to_q1_ps = max(s1a, s1b) * 1e12
let resolve_margin1_ps = min(end1a - at1a, end1b - at1b) * 1e12
let tportc = tck + 21n - 100p
let tportd = tck + 22n - 100p
meas tran p1a trig v(ckb) val=$&vhalf rise=1 td=$&tportc targ v(q1) val=$&vhalf cross=1 td=$&tportc
meas tran p1b trig v(ckb) val=$&vhalf rise=1 td=$&tportd targ v(q1) val=$&vhalf cross=1 td=$&tportd
let ckb_to_q1_ps = max(p1a, p1b) * 1e12

print clk_to_q1_ps resolve_margin1_ps ckb_to_q1_ps
.endc
.end
