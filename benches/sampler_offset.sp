sampler pair systematic offset, din ramped through vref at the pad mid level
.param span=64m
.param hold=4
.param fine_span=5m
.param ramp_start=4n
.param coarse_rate=1m
.param fine_rate=0.15m
.param rvref=4k
.param tck=1.1n
.param low=-64m
.param high=64m
.param ramp_time=40n
.param pad_mid=-1
.include header.spice
.include cells.spice
.include params.spice
.option klu

* pad_mid must come from the caller, which measures the settled pad levels in
* its own run. The default only lets the deck be listed, and a run left with it
* refuses both figures before simulating.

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
* The 50 ohm line and the 50 ohm termination in parallel give 25 ohm.
Vdin dinsrc 0 pwl(0 {pad_mid+low} {ramp_start} {pad_mid+low} {ramp_start+ramp_time} {pad_mid+high})
Rdin dinsrc din 25
Xpad din supply 0 pad_esd

* VREF
* Each tap sits at the pad mid level behind the ladder and mux at mid code
* (3.3 kohm at ff to 4.7 kohm at ss) and the mux's own 4.1 pF hold capacitor.
Vvref0 vref0src 0 {pad_mid}
Rvref0 vref0src vref0 {rvref}
XChold0 vref0 0 cap_cmim w=52u l=52u
Vvref1 vref1src 0 {pad_mid}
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
XWq0 q0 0 cparasitic c=3f
XWq1 q1 0 cparasitic c=3f
* Gate equivalents of a demultiplexer input, two clocked inverter data pairs.
XMload0p vddb q0 vddb vddb sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMload0n 0 q0 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMload1p vddb q1 vddb vddb sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMload1n 0 q1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.option method=gear maxstep=20p
.csparam tck={tck}
.csparam supply={vdd}
.csparam pad_mid={pad_mid}
.csparam span={span}
.csparam hold_periods={hold}
.csparam fine_span={fine_span}
.csparam ramp_start={ramp_start}
.csparam coarse_rate={coarse_rate}
.csparam fine_rate={fine_rate}

.control

if pad_mid lt 0
  echo no pad_mid given
  echo offset0_mv failed
  echo offset1_mv failed
  quit
end

* The offset is din at the sampling edge that first decides 1, less half a ramp
* step, against the mean of the sampler's vref over the two clock periods
* before it. The ramp source is read rather than the pad, so the sampler's own
* kick on din counts as it does in the lane. The mean of vref is taken because
* the hold capacitor starts from an operating point with sampler 1 evaluating
* and settles over about 60 ns, where a settled tap sits at its mean. Sampler 0
* samples at the fall of reset0 after each rising ck source edge, sampler 1 at
* the fall of reset1 after ckb.
let offsets = vector(2)
let coarse = vector(2)
let vhalf = supply / 2
let k = 0
let step_v = coarse_rate
let ramp_time = 2 * span / coarse_rate * 1n
let lower = -span
let upper = span
let stop = ramp_start + ramp_time + 2n

* COARSE RAMP, BOTH SAMPLERS
* The ramp spans 64 mV either side of the pad mid level, wider than the secondary protection's
* kick and any mismatch sample. The run pauses once a clock period, 0.7 ns after each ck
* edge, where both latched decisions have settled, and stops once both samplers have been
* seen at 0 and then held a 1 for hold periods, since the rest of the ramp only repeats that
* decision. A sampler that lets go again is followed on.
alterparam low = $&lower
alterparam high = $&upper
alterparam ramp_time = $&ramp_time
reset
let check = tck - 20p + 0.7n + 1n * ceil((ramp_start - tck) / 1n)
let low0 = 0
let low1 = 0
let held0 = 0
let held1 = 0
let settled = 0
stop when time > $&check
tran 5p $&stop
while check < stop - 1n
  let last = length(time) - 1
  if v(xdut.dec0)[last] < vhalf
    let low0 = 1
    let held0 = 0
  else
    if low0 > 0
      let held0 = held0 + 1
    end
  end
  if v(xdut.dec1)[last] < vhalf
    let low1 = 1
    let held1 = 0
  else
    if low1 > 0
      let held1 = held1 + 1
    end
  end
  if held0 >= hold_periods and held1 >= hold_periods
    let settled = 1
    break
  end
  let check = check + 1n
  delete all
  stop when time > $&check
  resume
end
if settled = 0
  delete all
  resume
end
while k < 2
  if k = 0
    meas tran tdecide when v(xdut.dec0)=$&vhalf rise=last
    meas tran tphase when v(xdut.reset0)=$&vhalf fall=2
  else
    meas tran tdecide when v(xdut.dec1)=$&vhalf rise=last
    meas tran tphase when v(xdut.reset1)=$&vhalf fall=2
  end
  let tsample = tphase + floor((tdecide - tphase) / 1n) * 1n
  let tbefore = tsample - 2n
  meas tran dinsample find v(dinsrc) at=$&tsample
  if k = 0
    meas tran vrefmean avg v(vref0) from=$&tbefore to=$&tsample
  else
    meas tran vrefmean avg v(vref1) from=$&tbefore to=$&tsample
  end
  let coarse[k] = dinsample - vrefmean - step_v / 2
  let k = k + 1
end

* FINE RAMPS, ONE A SAMPLER
* Each starts 5 mV below the coarse threshold, so a sampler that holds a 1 from
* the operating point lets go of it first although the drawn pair's decisions
* carry over by up to 4 mV at ss.
let step_v = fine_rate
let ramp_time = 2 * fine_span / fine_rate * 1n
alterparam ramp_time = $&ramp_time
let k = 0
while k < 2
  let centre = coarse[k]
  let lower = centre - fine_span
  let upper = centre + fine_span
  alterparam low = $&lower
  alterparam high = $&upper
  reset
  let stop = ramp_start + ramp_time + 2n
  tran 5p $&stop
  let tstart = ramp_start
  let tend = ramp_start + ramp_time
  if k = 0
    meas tran tdecide when v(xdut.dec0)=$&vhalf rise=last
    meas tran tphase when v(xdut.reset0)=$&vhalf fall=2
    meas tran dec_start find v(xdut.dec0) at=$&tstart
    meas tran dec_end find v(xdut.dec0) at=$&tend
  else
    meas tran tdecide when v(xdut.dec1)=$&vhalf rise=last
    meas tran tphase when v(xdut.reset1)=$&vhalf fall=2
    meas tran dec_start find v(xdut.dec1) at=$&tstart
    meas tran dec_end find v(xdut.dec1) at=$&tend
  end
  let tsample = tphase + floor((tdecide - tphase) / 1n) * 1n
  let tbefore = tsample - 2n
  meas tran dinsample find v(dinsrc) at=$&tsample
  if k = 0
    meas tran vrefmean avg v(vref0) from=$&tbefore to=$&tsample
  else
    meas tran vrefmean avg v(vref1) from=$&tbefore to=$&tsample
  end
  let offsets[k] = dinsample - vrefmean - step_v / 2
  if dec_start gt vhalf
    let offsets[k] = 1
  end
  if dec_end lt vhalf
    let offsets[k] = 1
  end
  let k = k + 1
end

* A decision already 1 at the start of its fine ramp, or still 0 at its end,
* leaves the offset outside the ramp, and the figure is refused.
let offset0_mv = offsets[0] * 1e3
let offset1_mv = offsets[1] * 1e3
if offsets[0] = 1
  echo offset0_mv failed
else
  print offset0_mv
end
if offsets[1] = 1
  echo offset1_mv failed
else
  print offset1_mv
end
.endc
.end
