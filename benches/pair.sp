sampler pair resolution at 2 Gb/s, loaded by its demultiplexers
.param vref_level=0.278
.param rvref=4k
.param tck=1.1n
.param step=16m
.param swing=0.27
.param edge=150p
.param lead=100p
.param lead_step=0
.param shift10=0 shift13=0 shift17=0 shift20=0
.param ramp_span=64m
.param coarse_rate=16m medium_rate=2m fine_rate=0.25m
.param ramp_centre=0 threshold_gap=0
.param ramp_low=0 up_from=0 up_to=0 down_from=0 down_to=0 up_time=8n down_time=8n
.option klu
.param tedge={tck+lead-250p}
.param ramp_start={tck+2n}

* BENCH CLOCK DRIVER
* Two inverters stand in for the deskew output stage, so ck and ckb reach the
* pair with CMOS edges and drive strength.
.subckt bench_clkbuf in out supply vss
XMap mid in supply supply sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first stage, light load on the source
XMan mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of the PMOS
XMbp out mid supply supply sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ deskew output stage
XMbn out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of the PMOS
.ends bench_clkbuf

* BENCH PAD
* The pad_esd cell, rewritten here because this library holds the pair alone.
.subckt bench_pad pad supply vss
XDup supply pad vss diodevdd_2kv $ about 23 fF at 0.28 V
XDdn supply pad vss diodevss_2kv $ about 30 fF at 0.28 V
XWpad pad vss cparasitic c=147f $ pad metal and ESD wiring, 200 fF in all at 0.28 V
.ends bench_pad

* BENCH DEMULTIPLEXER INPUT
* The data gates of the two input clocked inverters of rx_demux2, with their
* sources and drains on the rails, and the 20 um from the sampler.
.subckt bench_demux_input d supply vss
XMqp supply d supply supply sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ q1 master data PMOS
XMqn vss d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ q1 master data NMOS
XMrp supply d supply supply sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ q0 master data PMOS
XMrn vss d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ q0 master data NMOS
XWd d vss cparasitic c=3f $ 20 um from the sampler
.ends bench_demux_input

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
XWck ck 0 cparasitic c=6f $ 40 um from the deskew cell
XWckb ckb 0 cparasitic c=6f $ 40 um from the deskew cell

* PAD
* The 25 ohm source is the 50 ohm line in parallel with the 50 ohm termination.
* Bit b is centred lead after its sampler's clock source edge at tck + b/2 ns.
* Eight full-swing bits of warm-up come first, then fourteen checked bits. Each
* sampler takes its own threshold plus step after its own full-swing 0 and its
* threshold less step after its own full-swing 1, and the next bit on the pad
* is always a full swing of the opposite sign.
* From 5.5 ns the checked bits repeat as blocks, 7 ns plus lead_step apart, the
* last bit of each block stretched by lead_step, so a phase sweep puts one lead
* on each block of a single run. The repeat point must be a literal time and
* lies inside bits 8 and 9 only for a first lead of -275 to 575 ps.
Vpat dinsrc dinramp pwl(
+ 0 {vref_level-swing}
+ {tedge+1n-edge/2} {vref_level-swing} {tedge+1n+edge/2} {vref_level+swing}
+ {tedge+2n-edge/2} {vref_level+swing} {tedge+2n+edge/2} {vref_level-swing}
+ {tedge+3n-edge/2} {vref_level-swing} {tedge+3n+edge/2} {vref_level+swing}
+ {tedge+4n-edge/2} {vref_level+swing} {tedge+4n+edge/2} {vref_level-swing} 5.5n {vref_level-swing}
+ {tedge+5n-edge/2} {vref_level-swing} {tedge+5n+edge/2} {vref_level+shift10+step}
+ {tedge+5.5n-edge/2} {vref_level+shift10+step} {tedge+5.5n+edge/2} {vref_level-swing}
+ {tedge+6.5n-edge/2} {vref_level-swing} {tedge+6.5n+edge/2} {vref_level+shift13+step}
+ {tedge+7n-edge/2} {vref_level+shift13+step} {tedge+7n+edge/2} {vref_level-swing}
+ {tedge+7.5n-edge/2} {vref_level-swing} {tedge+7.5n+edge/2} {vref_level+swing}
+ {tedge+8.5n-edge/2} {vref_level+swing} {tedge+8.5n+edge/2} {vref_level+shift17-step}
+ {tedge+9n-edge/2} {vref_level+shift17-step} {tedge+9n+edge/2} {vref_level+swing}
+ {tedge+10n-edge/2} {vref_level+swing} {tedge+10n+edge/2} {vref_level+shift20-step}
+ {tedge+10.5n-edge/2} {vref_level+shift20-step} {tedge+10.5n+edge/2} {vref_level+swing}
+ {tedge+11n+lead_step-edge/2} {vref_level+swing} {tedge+11n+lead_step+edge/2} {vref_level-swing}
+ {12.5n+lead_step} {vref_level-swing}) r=5.5n

* For the threshold runs din holds low, ramps up through a window about the up
* thresholds, steps down and ramps down through a window about the down
* thresholds. Vsplit adds the gap between the two samplers' thresholds on the
* odd bits, so one narrow window serves both samplers. Both sources are zero
* in the resolution runs.
Vramp dinramp dinsplit pwl(0 {ramp_centre+ramp_low} {ramp_start-edge} {ramp_centre+ramp_low}
+ {ramp_start} {ramp_centre+up_from} {ramp_start+up_time} {ramp_centre+up_to}
+ {ramp_start+up_time+edge} {ramp_centre+down_from}
+ {ramp_start+up_time+edge+down_time} {ramp_centre+down_to})
Vsplit dinsplit 0 pulse(0 {threshold_gap} {tedge+0.5n-edge/2} {edge} {edge} {0.5n-edge} 1n)

Rdin dinsrc din 25
Xpad din supply 0 bench_pad
XWdin din 0 cparasitic c=15f $ 100 um from the pad to the samplers

* VREF
* rvref is the ladder and mux at mid code (3.3 kohm at ff to 4.7 kohm at ss),
* and the 4.1 pF is the mux's own hold capacitor.
Vvref0 vref0src 0 {vref_level}
Rvref0 vref0src vref0 {rvref}
XChold0 vref0 0 cap_cmim w=52u l=52u
XWvref0 vref0 0 cparasitic c=4.5f $ 30 um from the mux
Vvref1 vref1src 0 {vref_level}
Rvref1 vref1src vref1 {rvref}
XChold1 vref1 0 cap_cmim w=52u l=52u
XWvref1 vref1 0 cparasitic c=4.5f $ 30 um from the mux

* DEVICE UNDER TEST
Xdut din vref0 vref1 ck ckb q0 q1 supply 0 sampler_pair

* LOADS
Xload0 q0 vddb 0 bench_demux_input
Xload1 q1 vddb 0 bench_demux_input

.tran 5p 13.5n
.option method=gear maxstep=20p
.csparam tck={tck}
.csparam vref_level={vref_level}
.csparam swing={swing}
.csparam ramp_span={ramp_span}
.csparam coarse_rate={coarse_rate}
.csparam medium_rate={medium_rate}
.csparam fine_rate={fine_rate}
.csparam edge={edge}
.csparam ramp_start={ramp_start}

.control

* SEARCH STATE
* Made before the first run, in the constant plot, so that every later run sees it.
compose expect values 0 0 1 0 0 1 0 1 1 0 1 1 0 1
compose small values 0 0 1 0 0 1 0 0 0 1 0 0 1 0
let trial = 0
let high = 0
let low = 0
let round = 0
let broken = 0
let sample_delay = 0
let drift = vector(4)
let upper = vector(2)
let lower = vector(2)
let offsets = vector(2)
let hysteresis = vector(2)
let pass = 0
let rate = coarse_rate
let margin = 0
let centre = 0
let gap = 0
let half = vector(2)
let up_from = 0
let up_to = 0
let down_from = 0
let down_to = 0
let up_time = 0
let down_time = 0
let tup = 0
let tdown = 0
let tend = 0
let tstop = 0
let tlast = 0
let swing_level = swing
let first_step = 8m
let last_step = 32m
let test_step = 0
let repeat_point = 5.5n
* first leads that keep the repeat point inside bits 8 and 9
let lead_low = repeat_point - tck - 4.75n + edge / 2
let lead_high = repeat_point - tck - 3.75n - edge / 2
let slot_pitch = 100p
let slot_first = -350p
let slot_pass = vector(9) * 0
let slot_low = 0
let slot_high = 0
let block_pass = vector(9) * 0
let first_slot = 0
let blocks = 0
let first_lead = 0
let lead_pitch = 0
let refining = 0
let run_first = 0
let run_last = 0
let run_length = 0
let probe_early = 0
let probe_late = 0
let edge_early = 0
let edge_late = 0
let chosen = 0
let found = 0
let stage = 0
let top_first = 0
let top_last = 0

* SAMPLING INSTANTS
* The fall of each sampler's reset after its clock source edge is measured
* first at this corner, and the data phase search starts from it. The vref nodes
* start from an operating point with sampler 1 evaluating and sampler 0 in
* reset and take about 60 ns (four times 4 kohm and 4.1 pF) to settle, so each
* small bit is placed about the mean of its own vref over the clock period
* before it, as a settled tap would be. This run is kept, and the means are
* taken again before the chosen lead once the search has found it.
tran 5p 11.5n
set instants_plot = $curplot
let vhalf = v(supply)[0] / 2
let tsource0 = tck + 4n
let tsource1 = tck + 4.5n
let tafter0 = tsource0 - 50p
let tafter1 = tsource1 - 50p
let sample0 = 0
let sample1 = 0
meas tran sample0 when v(xdut.reset0)=$&vhalf fall=1 td=$&tafter0
meas tran sample1 when v(xdut.reset1)=$&vhalf fall=1 td=$&tafter1
if sample0 lt tafter0
  let broken = 1
end
if sample1 lt tafter1
  let broken = 1
end
let sample_delay = (sample0 - tsource0 + sample1 - tsource1) / 2
let sample_delay_ps = sample_delay * 1e12
print sample_delay_ps
alterparam lead = $&sample_delay
let j = 0
foreach bit 10 13 17 20
  let tto = tck + $bit * 0.5n + sample_delay
  let tfrom = tto - 1n
  let vrefmean = -1
  if $bit % 2 = 0
    meas tran vrefmean avg v(vref0) from=$&tfrom to=$&tto
  else
    meas tran vrefmean avg v(vref1) from=$&tfrom to=$&tto
  end
  if vrefmean lt 0
    let broken = 1
  end
  let drift[j] = vrefmean - vref_level
  let j = j + 1
end

* STATIC THRESHOLDS
* A threshold lies half a ramp step back from din at the sample that first
* decides the new sign, against the mean of vref over the clock period before
* it. The source is read rather than the pad, so the sampler's own kick on din counts
* as it does in the lane. Three passes narrow the windows, from 16 mV a clock
* period over +-64 mV to 0.25 mV a period. The margin about each window covers
* half a step of the pass before and 1 mV of vref drift between runs. The up
* and down thresholds differ by the carry-over of the previous decision, and
* their mean is the centre that a trained Vref would find.
alterparam swing = 0
alterparam step = 0
while pass < 3
  if broken gt 0
    break
  end
  if pass = 0
    let rate = coarse_rate
    let centre = 0
    let gap = 0
    let up_from = -ramp_span
    let up_to = ramp_span
    let down_from = ramp_span
    let down_to = -ramp_span
  else
    let margin = rate / 2 + 1m
    if pass = 1
      let rate = medium_rate
    else
      let rate = fine_rate
    end
    let centre = (upper[0] + lower[0]) / 2
    let gap = (upper[1] + lower[1]) / 2 - centre
    let half = (upper - lower) / 2
    let up_from = vecmin(half) - margin
    let up_to = vecmax(half) + margin
    let down_from = margin - vecmin(half)
    let down_to = -vecmax(half) - margin
  end
  let up_time = (up_to - up_from) / rate * 1n
  let down_time = (down_from - down_to) / rate * 1n
  alterparam ramp_centre = $&centre
  alterparam threshold_gap = $&gap
  alterparam ramp_low = $&down_to
  alterparam up_from = $&up_from
  alterparam up_to = $&up_to
  alterparam down_from = $&down_from
  alterparam down_to = $&down_to
  alterparam up_time = $&up_time
  alterparam down_time = $&down_time
  reset
  let tup = ramp_start + up_time
  let tdown = tup + edge
  let tend = tdown + down_time
  let tstop = tend + 1n
  let tlast = tstop + 50p
  tran 5p $&tlast
  let vhalf = v(supply)[0] / 2

  let k = 0
  while k < 2
    let tphase = -1
    let trise = -1
    let tfall = -1
    let dec_start = -10
    let dec_top = -10
    let dec_stop = -10
    if k = 0
      meas tran tphase when v(xdut.reset0)=$&vhalf fall=2
      meas tran trise when v(xdut.dec0)=$&vhalf rise=last from=$&ramp_start to=$&tup
      meas tran tfall when v(xdut.dec0)=$&vhalf fall=last from=$&tup to=$&tstop
      meas tran dec_start find v(xdut.dec0) at=$&ramp_start
      meas tran dec_top find v(xdut.dec0) at=$&tup
      meas tran dec_stop find v(xdut.dec0) at=$&tstop
    else
      meas tran tphase when v(xdut.reset1)=$&vhalf fall=2
      meas tran trise when v(xdut.dec1)=$&vhalf rise=last from=$&ramp_start to=$&tup
      meas tran tfall when v(xdut.dec1)=$&vhalf fall=last from=$&tup to=$&tstop
      meas tran dec_start find v(xdut.dec1) at=$&ramp_start
      meas tran dec_top find v(xdut.dec1) at=$&tup
      meas tran dec_stop find v(xdut.dec1) at=$&tstop
    end

    * The decision must be 0 before the up window, 1 at its top and 0 again
    * after the down window, and each flip must have the sample before it on
    * the same ramp, or the threshold is not bracketed.
    let bracketed = 1
    if dec_start lt -5 or dec_start gt vhalf or dec_top lt vhalf or dec_stop lt -5 or dec_stop gt vhalf
      let bracketed = 0
    end
    if tphase lt 0 or trise lt 0 or tfall lt 0
      let bracketed = 0
    end
    let tsample_up = tphase + floor((trise - tphase) / 1n) * 1n
    let tsample_down = tphase + floor((tfall - tphase) / 1n) * 1n
    if tsample_up - 1n lt ramp_start or tsample_down - 1n lt tdown or tsample_down gt tend
      let bracketed = 0
    end
    if bracketed = 0
      echo threshold pass $&pass sampler $&k finds no flip inside its window
      let broken = 1
      break
    end

    let tbefore = tsample_up - 1n
    meas tran din_up find v(dinsrc) at=$&tsample_up
    if k = 0
      meas tran vref_up avg v(vref0) from=$&tbefore to=$&tsample_up
    else
      meas tran vref_up avg v(vref1) from=$&tbefore to=$&tsample_up
    end
    let tbefore = tsample_down - 1n
    meas tran din_down find v(dinsrc) at=$&tsample_down
    if k = 0
      meas tran vref_down avg v(vref0) from=$&tbefore to=$&tsample_down
    else
      meas tran vref_down avg v(vref1) from=$&tbefore to=$&tsample_down
    end
    let upper[k] = din_up - vref_up - rate / 2
    let lower[k] = din_down - vref_down + rate / 2
    let up_mv = upper[k] * 1e3
    let down_mv = lower[k] * 1e3
    echo threshold pass $&pass sampler $&k up $&up_mv mV down $&down_mv mV
    let k = k + 1
  end
  let pass = pass + 1
end

* Every bit sits about its own sampler's threshold, as after Vref training.
if broken gt 0
  echo offset0_mv failed
  echo offset1_mv failed
  echo hysteresis0_mv failed
  echo hysteresis1_mv failed
else
  let offsets = (upper + lower) / 2
  let hysteresis = upper - lower
  let offset0_mv = offsets[0] * 1e3
  let offset1_mv = offsets[1] * 1e3
  let hysteresis0_mv = hysteresis[0] * 1e3
  let hysteresis1_mv = hysteresis[1] * 1e3
  print offset0_mv offset1_mv hysteresis0_mv hysteresis1_mv
end
let j = 0
foreach bit 10 13 17 20
  let sampler = $bit % 2
  let shift = drift[j] + offsets[sampler]
  alterparam shift$bit = $&shift
  let j = j + 1
end
alterparam swing = $&swing_level
alterparam ramp_centre = 0
alterparam threshold_gap = 0
alterparam ramp_low = 0
alterparam up_from = 0
alterparam up_to = 0
alterparam down_from = 0
alterparam down_to = 0

* DATA PHASE
* A small step decides later than the reset fall, and at ss later than the
* full-swing aperture centre, so the bits are centred on the middle of the
* widest run of leads at which every bit of both samplers is right with an
* 8 mV step. Leads 100 ps apart from 150 ps before the reset fall to 250 ps
* after it go one a block into a single run, with one more lead beyond any end
* that the run reaches, and a run of two blocks then halves the bracket of each
* edge to 25 ps.
* Where no lead passes 8 mV, 32 mV is swept and 16 mV is tried on the leads of
* the 32 mV run alone, because a lead that fails 32 mV fails 16 mV too. This
* saves a full 16 mV sweep.
* Later blocks of a run keep the drift correction of the first, which is up to
* 0.5 mV too much at ss as the start-up drift of vref decays.
let stage = 0
while found = 0
  if broken gt 0
    break
  end
  if stage = 0
    let test_step = first_step
  else
    if stage = 2
      let test_step = last_step / 2
    else
      let test_step = last_step
    end
  end
  alterparam step = $&test_step
  let slot_pass = vector(9) * 0
  let refining = 0
  if stage lt 2
    let slot_low = 2
    let slot_high = 6
  end
  if stage = 2
    let slot_low = top_first
    let slot_high = top_last
  end
  let first_slot = slot_low
  let blocks = slot_high - slot_low + 1
  if stage = 3
    let run_first = top_first
    let run_last = top_last
    let probe_early = sample_delay + slot_first + (run_first - 0.5) * slot_pitch
    let probe_late = sample_delay + slot_first + (run_last + 0.5) * slot_pitch
    let refining = 1
  end
  let run_length = 0
  while found = 0

    * SWEEP RUN
    if refining = 0
      let first_lead = sample_delay + slot_first + first_slot * slot_pitch
      let lead_pitch = slot_pitch
    else
      let first_lead = probe_early
      let lead_pitch = probe_late - probe_early
      let blocks = 2
    end
    alterparam lead = $&first_lead
    alterparam lead_step = $&lead_pitch
    reset
    let tstop = 13.5n + (blocks - 1) * (7n + lead_pitch)
    tran 5p $&tstop
    let vhalf = v(supply)[0] / 2
    let b = 0
    while b < blocks
      let step_errors = 0
      let swing_errors = 0
      let j = 0
      while j < 14
        let tread = tck + (j + 8 + 14 * b) * 0.5n + 2.2n
        let level = -10
        if j % 2 = 0
          meas tran level find v(q0) at=$&tread
        else
          let tread = tread - 0.5n
          meas tran level find v(q1) at=$&tread
        end
        if level lt -5
          let broken = 1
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
      let errors = step_errors + swing_errors
      let block_pass[b] = errors eq 0
      let block_mv = test_step * 1e3
      let block_ps = floor((first_lead + b * lead_pitch - sample_delay) * 1e12 + 0.5)
      echo phase step $&block_mv mV lead $&block_ps ps after the reset fall step errors $&step_errors swing errors $&swing_errors
      let b = b + 1
    end
    if broken gt 0
      break
    end

    * EDGES FROM THE REFINING RUN
    if refining gt 0
      if block_pass[0] gt 0.5
        let edge_early = probe_early - slot_pitch / 4
      else
        let edge_early = probe_early + slot_pitch / 4
      end
      if block_pass[1] gt 0.5
        let edge_late = probe_late + slot_pitch / 4
      else
        let edge_late = probe_late - slot_pitch / 4
      end
      let chosen = (edge_early + edge_late) / 2
      let found = 1
      break
    end

    * WIDEST RUN OF THE COARSE SWEEP
    * Ties go to the earlier run.
    let b = 0
    while b < blocks
      let slot_pass[first_slot + b] = block_pass[b]
      let b = b + 1
    end
    let run_length = 0
    let streak = 0
    let i = slot_low
    while i <= slot_high
      if slot_pass[i] gt 0.5
        let streak = streak + 1
        if streak gt run_length
          let run_length = streak
          let run_last = i
        end
      else
        let streak = 0
      end
      let i = i + 1
    end
    if run_length = 0
      break
    end
    let run_first = run_last - run_length + 1

    * A run that reaches an end of a full sweep has an unknown edge there. The
    * 16 mV run is bounded by leads that failed 32 mV.
    let reaches = 0
    if stage lt 2
      if run_first = slot_low
        let reaches = 1
        let first_slot = slot_low - 1
        let first_lead = sample_delay + slot_first + first_slot * slot_pitch
        if first_slot lt 0 or first_lead lt lead_low
          echo the passing run reaches the earliest lead that the pattern allows
          let broken = 1
          break
        end
        let slot_low = first_slot
        let blocks = 1
      else
        if run_last = slot_high
          let reaches = 1
          let first_slot = slot_high + 1
          let first_lead = sample_delay + slot_first + first_slot * slot_pitch
          if first_slot gt 8 or first_lead gt lead_high
            echo the passing run reaches the latest lead that the pattern allows
            let broken = 1
            break
          end
          let slot_high = first_slot
          let blocks = 1
        end
      end
    end
    if reaches = 0
      if stage = 1
        let top_first = run_first
        let top_last = run_last
        break
      end
      let probe_early = sample_delay + slot_first + (run_first - 0.5) * slot_pitch
      let probe_late = sample_delay + slot_first + (run_last + 0.5) * slot_pitch
      let refining = 1
    end
  end

  * NEXT STAGE
  if found = 0 and broken = 0
    if stage = 1 and run_length = 0
      echo no lead passes with a step of up to 32 mV
      let broken = 1
    end
    let stage = stage + 1
  end
end

* DRIFT BEFORE THE CHOSEN LEAD
if broken = 0
  setplot $instants_plot
  let j = 0
  foreach bit 10 13 17 20
    let tto = tck + $bit * 0.5n + chosen
    let tfrom = tto - 1n
    let vrefmean = -1
    if $bit % 2 = 0
      meas tran vrefmean avg v(vref0) from=$&tfrom to=$&tto
    else
      meas tran vrefmean avg v(vref1) from=$&tfrom to=$&tto
    end
    if vrefmean lt 0
      let broken = 1
    end
    let drift[j] = vrefmean - vref_level
    let drift_mv = drift[j] * 1e3
    echo bit $bit vref drift $&drift_mv mV before the chosen lead
    let sampler = $bit % 2
    let shift = drift[j] + offsets[sampler]
    alterparam shift$bit = $&shift
    let j = j + 1
  end
end

* The lead is printed from the clock source edge, and the span between the two edges.
if broken gt 0
  echo lead_ps failed
  echo span_ps failed
  echo test_step_mv failed
else
  let lead_ps = chosen * 1e12
  let span_ps = (edge_late - edge_early) * 1e12
  let test_step_mv = test_step * 1e3
  print lead_ps span_ps test_step_mv
end
alterparam lead = $&chosen
alterparam lead_step = 0

* RESOLUTION SEARCH
* Bisection of the step below the test step in five halvings, to 0.25 mV from
* 8 mV, a fresh run for each trial, so that a pair that misses the row still
* prints its figure. The test step itself passed at leads on both sides of the
* chosen one, no more than 100 ps apart.
* q0 holds an even bit 2.2 ns after its clock source edge and q1 an odd bit
* 1.7 ns after it. Every full-swing bit must be right in every trial.
let high = test_step
let low = 0
let trial = test_step / 2
while round < 5
  if broken gt 0
    break
  end
  alterparam step = $&trial
  reset
  tran 5p 13.5n
  let vhalf = v(supply)[0] / 2
  let step_errors = 0
  let swing_errors = 0
  let j = 0
  while j < 14
    let tread = tck + (j + 8) * 0.5n + 2.2n
    let level = -10
    if j % 2 = 0
      meas tran level find v(q0) at=$&tread
    else
      let tread = tread - 0.5n
      meas tran level find v(q1) at=$&tread
    end
    if level lt -5
      let broken = 1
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
  if broken gt 0
    break
  end
  if step_errors = 0
    let high = trial
  else
    let low = trial
  end
  let trial = (low + high) / 2
  let round = round + 1
end

* A failed search prints no figure, so the row has none at this corner.
if broken gt 0
  echo resolve_mv failed
else
  let resolve_mv = high * 1e3
  print resolve_mv
end
.endc
.end
