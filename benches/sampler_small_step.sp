sampler pair small-step aperture, din held near each threshold and stepped at swept times
.param vmid=0.28
.param swing=0.56
.param amplitude=20m
.param edge=20p
.param full_edge=100p
.param rvref=4k
.param tck=1.1n
.param warmup=2
.param search=50m
.include header.spice
.include cells.spice
.include params.spice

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
* The control block writes the whole din wave before each run. The 50 ohm
* line and the 50 ohm termination in parallel give 25 ohm.
Vdin dinsrc 0 pwl(0 {vmid} 1n {vmid})
Rdin dinsrc din 25
Xpad din supply 0 pad_esd

* VREF
* Each tap sits at the pad mid level behind the ladder and mux at mid code
* (3.3 kohm at ff to 4.7 kohm at ss) and the mux's own 4.1 pF hold capacitor.
Vvref0 vref0src 0 {vmid}
Rvref0 vref0src vref0 {rvref}
XChold0 vref0 0 cap_cmim w=52u l=52u
Vvref1 vref1src 0 {vmid}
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

.option klu method=gear
.save v(din) v(xdut.reset0) v(xdut.reset1) v(xdut.dec0) v(xdut.dec1) v(vref0) v(vref1)
.csparam tck={tck}
.csparam supply={vdd}
.csparam vmid={vmid}
.csparam swing={swing}
.csparam amplitude={amplitude}
.csparam edge={edge}
.csparam full_edge={full_edge}
.csparam warmup={warmup}
.csparam search={search}

.control

* SLOTS
* A run holds 20 slots of two clock periods each. Case c = slot / 5 is sampler
* c / 2 with rising steps for even c and falling ones for odd c, and the slot's
* fraction is fractions[slot mod 5]. In its first period the slot's sampler
* decides a full swing on the old side, so that its last decision is the old
* one. din then holds a level on the old side of the case's threshold and
* steps by the amplitude to the new side at the slot's step time, measured
* from the clock source edge. With the pre-step level (1 - f) x amplitude from
* the threshold, the decision flips where a fraction f of the sampler's weight
* on din lies before the step, so the flip times map the cumulative weight.
let fractions = vector(5)
let fractions[0] = 0.1
let fractions[1] = 0.25
let fractions[2] = 0.5
let fractions[3] = 0.75
let fractions[4] = 0.9
let slots = 20
let vhalf = supply / 2
let low_full = vmid - swing / 2
let high_full = vmid + swing / 2
let pre = vector(20) * 0
let post = vector(20) * 0
let times = vector(20) * 0
let news = vector(20) * 0
let crossed = vector(20) * 0
let vrefs = vector(20) * 0
let lowest = vector(4) * 0
let highest = vector(4) * 0
let threshold = vector(4) * 0
let candidate = vector(20) * 0
let early = vector(20) * 0
let late = vector(20) * 0
let early_crossed = vector(20) * 0
let early_seen = vector(20) * 0
let late_seen = vector(20) * 0
let delays = vector(20) * 0
let late_crossed = vector(20) * 0
let vref_last = vector(20) * 0 + vmid
let vref_worst = 0
let points = vector(244) * 0
let failed = 0
let tstop = tck + (warmup + 2 * slots + 1) * 1n

* Thresholds are searched as offsets of din from the slot's Vref, which
* kickback moves by about 0.5 mV along a run. Each slot's levels follow the
* Vref that the same slot saw in the previous run.
let c = 0
while c < 4
  let lowest[c] = -search
  let highest[c] = search
  let c = c + 1
end

* RUNS
* Four threshold runs at a static level, then nine bisection runs over a
* step-time span that each slot places around its own sampling edge, as the
* last threshold run measured it. The span's ends are not run: every slot
* must be decided new at some step time and old at a later one.
let searches = 4
let run = 0
let runs = searches + 9
let time_before = -60p
let time_after = 240p
while run < runs

  * LEVELS AND STEP TIMES
  let k = 0
  while k < slots
    let c = floor(k / 5)
    let f = k - 5 * c
    let rising = (c - 2 * floor(c / 2)) eq 0
    let direction = 2 * rising - 1
    if run < searches
      if run = 0
        let level = lowest[c] + f * (highest[c] - lowest[c]) / 4
      else
        let level = lowest[c] + (f + 1) * (highest[c] - lowest[c]) / 6
      end
      let candidate[k] = level
      let pre[k] = vref_last[k] + level
      let post[k] = vref_last[k] + level
      let times[k] = 0
    else
      let pre[k] = vref_last[k] + threshold[c] - direction * (1 - fractions[f]) * amplitude
      let post[k] = vref_last[k] + threshold[c] + direction * fractions[f] * amplitude
      if run = searches
        let early[k] = delays[k] + time_before
        let late[k] = delays[k] + time_after
      end
      let times[k] = (early[k] + late[k]) / 2
    end
    let k = k + 1
  end

  * DIN WAVE
  let n = 0
  let points[0] = 0
  let points[1] = low_full
  let n = 2
  let k = 0
  while k < slots
    let c = floor(k / 5)
    let s = floor(c / 2)
    let rising = (c - 2 * floor(c / 2)) eq 0
    let old = high_full - rising * swing
    let measure_edge = tck + (warmup + 2 * k + 1) * 1n + s * 500p
    let points[n] = measure_edge - 1.3n
    let points[n + 1] = old
    let points[n + 2] = measure_edge - 0.7n
    let points[n + 3] = old
    let points[n + 4] = measure_edge - 0.7n + full_edge
    let points[n + 5] = pre[k]
    let points[n + 6] = measure_edge + times[k] - edge / 2
    let points[n + 7] = pre[k]
    let points[n + 8] = measure_edge + times[k] + edge / 2
    let points[n + 9] = post[k]
    let points[n + 10] = measure_edge + 0.6n
    let points[n + 11] = post[k]
    let n = n + 12
    let k = k + 1
  end
  let points[n] = tstop
  let points[n + 1] = post[slots - 1]
  alter @vdin[pwl] = points
  tran 5p $&tstop 0 5p

  * DECISIONS
  let k = 0
  while k < slots
    let c = floor(k / 5)
    let s = floor(c / 2)
    let rising = (c - 2 * floor(c / 2)) eq 0
    let measure_edge = tck + (warmup + 2 * k + 1) * 1n + s * 500p
    let tfrom = measure_edge - 300p
    let tsample = -1
    let tcross = -1
    let level = -10
    let vref_at = -10
    if s = 0
      meas tran tsample when v(xdut.reset0)=$&vhalf fall=1 td=$&tfrom
    else
      meas tran tsample when v(xdut.reset1)=$&vhalf fall=1 td=$&tfrom
    end
    if tsample < 0
      let failed = 1
      echo slot $&k found no sampling edge
      break
    end
    if tsample > measure_edge + 300p
      let failed = 1
      echo slot $&k found no sampling edge
      break
    end
    let tread = tsample + 800p
    if s = 0
      meas tran level find v(xdut.dec0) at=$&tread
      meas tran vref_at find v(vref0) at=$&tsample
    else
      meas tran level find v(xdut.dec1) at=$&tread
      meas tran vref_at find v(vref1) at=$&tsample
    end
    if level < -1
      let failed = 1
    end
    if vref_at < -1
      let failed = 1
    end
    if failed > 0
      echo slot $&k read no decision or Vref
      break
    end
    if run >= searches
      let middle = (pre[k] + post[k]) / 2
      let tfrom = measure_edge + times[k] - edge
      meas tran tcross when v(din)=$&middle cross=1 td=$&tfrom
      if tcross < 0
        let failed = 1
        echo slot $&k found no step
        break
      end
      let crossed[k] = tcross - tsample
    end
    let high = level gt vhalf
    let news[k] = high eq rising
    let delays[k] = tsample - measure_edge
    let vrefs[k] = vref_at
    let k = k + 1
  end
  if failed > 0
    break
  end

  * THRESHOLDS
  * The bracket runs from the candidate below the first one decided high to
  * the candidate above the last one decided low. Candidates 1 mV apart or
  * more must be decided in the order of their levels. Closer ones lie within
  * what a sampler resolves in one period (1.75 mV at ss), so a mixed order
  * there only widens the bracket, which the figures report.
  if run < searches
    let c = 0
    while c < 4
      let rising = (c - 2 * floor(c / 2)) eq 0
      let spacing = (highest[c] - lowest[c]) / 6
      if run = 0
        let spacing = (highest[c] - lowest[c]) / 4
      end
      let f = 0
      let first_high = 5
      let last_low = -1
      while f < 5
        let k = 5 * c + f
        let high = news[k] eq rising
        if high
          if first_high = 5
            let first_high = f
          end
        else
          let last_low = f
        end
        let f = f + 1
      end
      if last_low > first_high
        if spacing >= 1m
          let failed = 1
          echo case $&c decisions do not rise with the level
        end
      end
      if run = 0
        if first_high = 0
          let failed = 1
        end
        if last_low = 4
          let failed = 1
        end
        if failed > 0
          echo case $&c threshold lies outside the search span
        end
      end
      if failed = 0
        let lowest_new = lowest[c]
        let highest_new = highest[c]
        if first_high > 0
          let lowest_new = candidate[5 * c + first_high - 1]
        end
        if last_low < 4
          let highest_new = candidate[5 * c + last_low + 1]
        end
        let lowest[c] = lowest_new
        let highest[c] = highest_new
        let threshold[c] = (lowest_new + highest_new) / 2
      end
      let c = c + 1
    end
  end

  * STEP TIMES
  * Bisection keeps the latest step time decided new and the earliest decided
  * old, with the measured crossing of each.
  if run >= searches
    let k = 0
    while k < slots
      let drift = abs(vrefs[k] - vref_last[k])
      if drift > vref_worst
        let vref_worst = drift
      end
      if news[k] = 1
        let early[k] = times[k]
        let early_crossed[k] = crossed[k]
        let early_seen[k] = 1
      else
        let late[k] = times[k]
        let late_crossed[k] = crossed[k]
        let late_seen[k] = 1
      end
      let k = k + 1
    end
  end
  if failed > 0
    break
  end
  let k = 0
  while k < slots
    let vref_last[k] = vrefs[k]
    let k = k + 1
  end
  let run = run + 1
end

* SPAN
* A slot that never turned old flips after the span, and one that never
* turned new before it.
if failed = 0
  let k = 0
  while k < slots
    if early_seen[k] = 0
      let failed = 1
      echo slot $&k is old over the whole step-time span
    end
    if late_seen[k] = 0
      let failed = 1
      echo slot $&k is new over the whole step-time span
    end
    let k = k + 1
  end
end

* FIGURES
* Flip times are in ps after each sampler's sampling edge, the fall of its
* reset through half the supply, and thresholds in mV of din above Vref.
* vref_drift_mv is the largest move of a slot's Vref from one step-time run
* to the next, which the levels could not follow.
if failed = 0
  let k = 0
  while k < slots
    let c = floor(k / 5)
    let f = k - 5 * c
    let flip_ps = 1e12 * (early_crossed[k] + late_crossed[k]) / 2
    let bracket_ps = 1e12 * (late_crossed[k] - early_crossed[k])
    echo "flip_ps_$&k = $&flip_ps"
    echo "bracket_ps_$&k = $&bracket_ps"
    let k = k + 1
  end
  let c = 0
  while c < 4
    let threshold_mv = 1e3 * threshold[c]
    let threshold_bracket_mv = 1e3 * (highest[c] - lowest[c])
    echo "threshold_mv_$&c = $&threshold_mv"
    echo "threshold_bracket_mv_$&c = $&threshold_bracket_mv"
    let c = c + 1
  end
  let vref_drift_mv = 1e3 * vref_worst
  let amplitude_mv = 1e3 * amplitude
  echo "vref_drift_mv = $&vref_drift_mv"
  echo "amplitude_mv = $&amplitude_mv"
else
  echo small_step failed
end
.endc
.end
