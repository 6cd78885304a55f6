sampler pair resolution at 2 Gb/s, loaded by its demultiplexers
.param vref_level=0.278
.param rvref=4k
.param tck=1.1n
.param step=16m
.param swing=0.27
.param edge=150p
.param lead=100p
.param shift10=0 shift13=0 shift17=0 shift20=0
.option klu
.param tedge={tck+lead-250p}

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
* sampler takes +step after its own full-swing 0 and -step after its own
* full-swing 1, and the next bit on the pad is always a full swing of the
* opposite sign.
Vpat dinsrc 0 pwl(
+ 0 {vref_level-swing}
+ {tedge+1n-edge/2} {vref_level-swing} {tedge+1n+edge/2} {vref_level+swing}
+ {tedge+2n-edge/2} {vref_level+swing} {tedge+2n+edge/2} {vref_level-swing}
+ {tedge+3n-edge/2} {vref_level-swing} {tedge+3n+edge/2} {vref_level+swing}
+ {tedge+4n-edge/2} {vref_level+swing} {tedge+4n+edge/2} {vref_level-swing}
+ {tedge+5n-edge/2} {vref_level-swing} {tedge+5n+edge/2} {vref_level+shift10+step}
+ {tedge+5.5n-edge/2} {vref_level+shift10+step} {tedge+5.5n+edge/2} {vref_level-swing}
+ {tedge+6.5n-edge/2} {vref_level-swing} {tedge+6.5n+edge/2} {vref_level+shift13+step}
+ {tedge+7n-edge/2} {vref_level+shift13+step} {tedge+7n+edge/2} {vref_level-swing}
+ {tedge+7.5n-edge/2} {vref_level-swing} {tedge+7.5n+edge/2} {vref_level+swing}
+ {tedge+8.5n-edge/2} {vref_level+swing} {tedge+8.5n+edge/2} {vref_level+shift17-step}
+ {tedge+9n-edge/2} {vref_level+shift17-step} {tedge+9n+edge/2} {vref_level+swing}
+ {tedge+10n-edge/2} {vref_level+swing} {tedge+10n+edge/2} {vref_level+shift20-step}
+ {tedge+10.5n-edge/2} {vref_level+shift20-step} {tedge+10.5n+edge/2} {vref_level+swing})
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

.control

* SEARCH STATE
* Made before the first run, in the constant plot, so that every later run sees it.
compose expect values 0 0 1 0 0 1 0 1 1 0 1 1 0 1
compose small values 0 0 1 0 0 1 0 0 0 1 0 0 1 0
let trial = 16m
let high = 0
let low = 0
let round = 0
let broken = 0

* SAMPLING INSTANTS
* Each bit is centred on its sampler's sampling edge, the fall of its reset
* after the clock source edge, measured first at this corner. The vref nodes
* start from an operating point with sampler 1 evaluating and sampler 0 in
* reset and take about 60 ns (four times 4 kohm and 4.1 pF) to settle, so each
* small bit is placed about the mean of its own vref over the clock period
* before it, as a settled tap would be.
tran 5p 11.5n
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
  let shift = vrefmean - vref_level
  alterparam shift$bit = $&shift
end

* RESOLUTION SEARCH
* Bisection of the step from 16 mV down to 0.25 mV, a fresh run for each trial.
* q0 holds an even bit 2.2 ns after its clock source edge and q1 an odd bit
* 1.7 ns after it. Every full-swing bit must be right in every trial.
while round < 7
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

* A failed search prints no figure, so the row has none at this corner.
if broken gt 0
  echo resolve_mv failed
else
  let resolve_mv = high * 1e3
  print resolve_mv
end
.endc
.end
