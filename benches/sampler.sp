sampler pair resolution, delay, kickback and supply current at 1 GHz
.param vref_level=0.278
.param amp=5m
.param center=0
.param rvref=4k
.param tck=1.1n
.param dphase=0.6n
.param pattern=0
.param step=16m
.param swing=0.27
.param edge=150p
.param lead=100p
.param shift10=0 shift13=0 shift17=0 shift20=0
.include header.spice
.include cells.spice
.include params.spice
.option klu
.param tedge={tck+lead-250p}

* BENCH CLOCK DRIVER
* Two inverters stand in for the deskew output stage, so ck and ckb reach the
* pair with CMOS edges and drive strength.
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

* PAD
* Held at vref + center + amp until 12 ns for the kickback figures, then a
* 500 MHz square wave of +-amp about vref + center, where center can cancel a
* known offset. Its edges come dphase after a ck source edge, on the other
* sampler's sampling instant, so the sampler under test sees each level held
* for a whole period and the delay measures resolution alone.
Vdin dinsrc dinpat pulse({vref_level+center+amp} {vref_level+center-amp} {tck+11n+dphase-25p} 50p 50p 950p 2n)
Rdin dinsrc din 25
Xpad din supply 0 pad_esd

* RESOLUTION PATTERN
* With pattern=1 and amp=0 the pad carries 2 Gb/s bits about vref + center,
* each centred lead after its sampler's clock source edge. Eight full-swing
* bits of warm-up come first, then fourteen checked bits. Each sampler takes
* +step after its own full-swing 0 and -step after its own full-swing 1, and
* the next bit on the pad is always a full swing of the opposite sign.
Vpat dinpat 0 pwl(
+ 0 {-pattern*swing}
+ {tedge+1n-edge/2} {-pattern*swing} {tedge+1n+edge/2} {pattern*swing}
+ {tedge+2n-edge/2} {pattern*swing} {tedge+2n+edge/2} {-pattern*swing}
+ {tedge+3n-edge/2} {-pattern*swing} {tedge+3n+edge/2} {pattern*swing}
+ {tedge+4n-edge/2} {pattern*swing} {tedge+4n+edge/2} {-pattern*swing}
+ {tedge+5n-edge/2} {-pattern*swing} {tedge+5n+edge/2} {pattern*(step+shift10)}
+ {tedge+5.5n-edge/2} {pattern*(step+shift10)} {tedge+5.5n+edge/2} {-pattern*swing}
+ {tedge+6.5n-edge/2} {-pattern*swing} {tedge+6.5n+edge/2} {pattern*(step+shift13)}
+ {tedge+7n-edge/2} {pattern*(step+shift13)} {tedge+7n+edge/2} {-pattern*swing}
+ {tedge+7.5n-edge/2} {-pattern*swing} {tedge+7.5n+edge/2} {pattern*swing}
+ {tedge+8.5n-edge/2} {pattern*swing} {tedge+8.5n+edge/2} {pattern*(shift17-step)}
+ {tedge+9n-edge/2} {pattern*(shift17-step)} {tedge+9n+edge/2} {pattern*swing}
+ {tedge+10n-edge/2} {pattern*swing} {tedge+10n+edge/2} {pattern*(shift20-step)}
+ {tedge+10.5n-edge/2} {pattern*(shift20-step)} {tedge+10.5n+edge/2} {pattern*swing})

* VREF
* rvref is the ladder and mux at mid code (3.3 kohm at ff to 4.7 kohm at ss),
* and the 4.1 pF is the mux's own hold capacitor.
Vvref0 vref0src 0 {vref_level}
Rvref0 vref0src vref0 {rvref}
XChold0 vref0 0 cap_cmim w=52u l=52u
Vvref1 vref1src 0 {vref_level}
Rvref1 vref1src vref1 {rvref}
XChold1 vref1 0 cap_cmim w=52u l=52u

* DEVICE UNDER TEST AND ITS PROTECTION
* The data input's secondary at the sampler end of its wire, and a twin of it in each Vref
* input at the gate, the hold capacitor on the multiplexer side, as in the lane.
Xsecondary din din_gate supply 0 esd_secondary w=2u
Xvref0_twin vref0 vref0_gate supply 0 esd_secondary w=2u
Xvref1_twin vref1 vref1_gate supply 0 esd_secondary w=2u
Xdut din_gate vref0_gate vref1_gate ck ckb q0 q1 supply 0 sampler_pair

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
.csparam vref_level={vref_level}

.control

* RESOLUTION
* Bisection of the step from step_max down to 0.25 mV, a fresh run for each trial.
* Bit b has its clock source edge at tck + b/2 ns. q0 holds an even bit 2.2 ns
* after that edge and q1 an odd bit 1.7 ns after it. Every full-swing bit must be right in every trial.
alterparam amp=0
alterparam pattern=1
compose expect values 0 0 1 0 0 1 0 1 1 0 1 1 0 1
compose small values 0 0 1 0 0 1 0 0 0 1 0 0 1 0
let trial = 16m
let high = 0
let low = 0
let round = 0
let broken = 0

* Each bit is centred on its sampler's sampling edge, the fall of its reset
* after the clock source edge, measured first at this corner. The vref nodes
* start from an operating point with sampler 1 evaluating and sampler 0 in
* reset and take about 60 ns (four times 4 kohm and 4.1 pF) to settle, so each
* small bit is placed about the mean of its own vref over the clock period
* before it, as a settled tap would be.
alterparam step=16m
reset
tran 5p 11.5n
let vhalf = v(supply)[0] / 2
let tsource0 = tck + 4n
let tsource1 = tck + 4.5n
let tafter0 = tsource0 - 50p
let tafter1 = tsource1 - 50p
meas tran sample0 when v(xdut.reset0)=$&vhalf fall=1 td=$&tafter0
meas tran sample1 when v(xdut.reset1)=$&vhalf fall=1 td=$&tafter1
let sample_delay = (sample0 - tsource0 + sample1 - tsource1) / 2
let sample_delay_ps = sample_delay * 1e12
print sample_delay_ps
alterparam lead = $&sample_delay
foreach bit 10 13 17 20
  let tto = tck + $bit * 0.5n + sample_delay
  let tfrom = tto - 1n
  if $bit % 2 = 0
    meas tran vrefmean avg v(vref0) from=$&tfrom to=$&tto
  else
    meas tran vrefmean avg v(vref1) from=$&tfrom to=$&tto
  end
  let shift = vrefmean - vref_level
  alterparam shift$bit = $&shift
end

while round < 7
  alterparam step = $&trial
  reset
  tran 5p 13.5n
  let vhalf = v(supply)[0] / 2
  let step_errors = 0
  let swing_errors = 0
  let j = 0
  while j < 14
    let tread = tck + (j + 8) * 0.5n + 2.2n
    if j % 2 = 0
      meas tran level find v(q0) at=$&tread
    else
      let tread = tread - 0.5n
      meas tran level find v(q1) at=$&tread
    end
    let decided = level gt vhalf
    if decided ne expect[j]
      if small[j] gt 0.5
        let step_errors = step_errors + 1
      else
        let swing_errors = swing_errors + 1
      end
    end
    let j = j + 1
  end
  let trial_mv = trial * 1e3
  echo resolve trial $&trial_mv mV step errors $&step_errors swing errors $&swing_errors
  if swing_errors gt 0
    let broken = 1
  end
  if step_errors = 0
    let high = trial
  else
    let low = trial
  end
  if high = 0
    let broken = 1
  end
  if broken gt 0
    break
  end
  let trial = (low + high) / 2
  let round = round + 1
end
if broken gt 0
  echo resolve_mv failed
else
  let resolve_mv = high * 1e3
  print resolve_mv
end
alterparam pattern=0
alterparam amp=5m

* SAMPLER 0 RUN, DIN EDGES ON THE SAMPLER 1 INSTANTS
alterparam dphase=0.6n
reset
run
let vhalf = v(supply)[0] / 2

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
* The reset of the cycle before can rise less than 100 ps before the clock source edge,
* so the end of this evaluation is looked for from the source edge on.
let tfirstedge = tfirst + 100p
let tsecondedge = tsecond + 100p
meas tran end0a when v(xdut.reset0)=$&vhalf rise=1 td=$&tfirstedge
meas tran end0b when v(xdut.reset0)=$&vhalf rise=1 td=$&tsecondedge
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
let vhalf = v(supply)[0] / 2
let tfirstb = tck + 19.5n - 100p
let tsecondb = tck + 20.5n - 100p
meas tran s1a trig v(ckb) val=$&vhalf rise=1 td=$&tfirstb targ v(xdut.dec1) val=$&vhalf cross=1 td=$&tfirstb
meas tran s1b trig v(ckb) val=$&vhalf rise=1 td=$&tsecondb targ v(xdut.dec1) val=$&vhalf cross=1 td=$&tsecondb
let tfirstbedge = tfirstb + 100p
let tsecondbedge = tsecondb + 100p
meas tran end1a when v(xdut.reset1)=$&vhalf rise=1 td=$&tfirstbedge
meas tran end1b when v(xdut.reset1)=$&vhalf rise=1 td=$&tsecondbedge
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
