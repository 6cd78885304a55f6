sampler threshold at the tap voltages of trained Vref codes
.param vmid=0.28 span=16m ramp_start=6n ramp_time=80n hold=4
.param vref0_level=0.28 vref1_level=0.28 rvref=4k
.include header.spice
.include cells.spice
.include params.spice
.option klu method=gear maxstep=20p

* Every run of one mismatch sample uses this netlist unchanged, so the offsets and the
* threshold at the trained codes see the same drawn devices. The pad levels and the ladder's
* taps come from their own decks, whose devices appear in no other netlist.

* SUPPLIES
vrx supply_rx 0 {vdd}
vbench supply_bench 0 {vdd}

* VREF OF EACH SAMPLER
* A multiplexer passes its tap's DC level exactly, so each sampler's Vref comes from a source at
* the tap voltage that the ladder bench read, through the 4 k of ladder and switch tree (3.3 k at ff to
* 4.7 k at ss) onto the multiplexer's own 4.1 pF hold capacitor.
vvref0 vref0src 0 {vref0_level}
rvref0 vref0src vref0 {rvref}
xchold0 vref0 0 cap_cmim w=52u l=52u
vvref1 vref1src 0 {vref1_level}
rvref1 vref1src vref1 {rvref}
xchold1 vref1 0 cap_cmim w=52u l=52u
xwvref0 vref0 0 cparasitic c=4.5f $ 30 um from the multiplexer
xwvref1 vref1 0 cparasitic c=4.5f

* BENCH CLOCK DRIVER
* Two inverters stand in for the deskew output stage, so ck and ckb reach the pair
* with CMOS edges and drive strength.
.subckt bench_clkbuf in out supply ground
XMap mid in supply supply sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan mid in ground ground sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp out mid supply supply sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMbn out mid ground ground sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bench_clkbuf
vck cksrc 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
vckb ckbsrc 0 pulse({vdd} 0 0.98n 40p 40p 460p 1n)
rck cksrc ckin 50
rckb ckbsrc ckbin 50
xckbuf ckin ck supply_bench 0 bench_clkbuf
xckbbuf ckbin ckb supply_bench 0 bench_clkbuf

* PAD
* The line and the termination in parallel give 25 ohm. din ramps slowly through the mid level.
.param ramp_end={ramp_start+ramp_time}
vdin dinsrc 0 pwl(0 {vmid-span} {ramp_start} {vmid-span} {ramp_end} {vmid+span})
rdin dinsrc din 25
xpad din supply_rx 0 pad_esd
xwdin din 0 cparasitic c=15f $ 100 um from the pad

* SAMPLERS, THEIR PROTECTION AND THEIR LOADS
* The data input's secondary at the sampler end of its wire, and a twin of it in each Vref
* input at the gate, the hold capacitor on the multiplexer side, as in the lane.
xsecondary din din_gate supply_rx 0 esd_secondary w=2u
xvref0_twin vref0 vref0_gate supply_rx 0 esd_secondary w=2u
xvref1_twin vref1 vref1_gate supply_rx 0 esd_secondary w=2u
xdut din_gate vref0_gate vref1_gate ck ckb q0 q1 supply_rx 0 sampler_pair
xwq0 q0 0 cparasitic c=3f
xwq1 q1 0 cparasitic c=3f
* Gate equivalents of a demultiplexer input, two clocked inverter data pairs.
xmload0p supply_bench q0 supply_bench supply_bench sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmload0n 0 q0 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmload1p supply_bench q1 supply_bench supply_bench sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmload1n 0 q1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.tran 5p {ramp_end+2n}
.save v(q0) v(q1) v(din) v(vref0) v(vref1)
.csparam vhalf={vdd/2}
.csparam check_from={ramp_start+0.5n}
.csparam check_to={ramp_end+1n}
.csparam hold_periods={hold}

.control
* CHECKPOINTS
* The run pauses midway between decisions, where both outputs are settled. Once both samplers
* have been seen low after the ramp start, it runs on to the first step with both high, then
* checks once a clock period and stops when both have held a 1 for hold periods, as the rest of
* the ramp only repeats that decision. A sampler that lets go again is followed on. The hold is
* four periods, as in the offset deck, because a flip near the threshold can hold for two checks
* and let go again.
let check = check_from
let low0 = 0
let low1 = 0
let held0 = 0
let held1 = 0
let settled = 0
stop when time > $&check
run
let last = length(time) - 1
if v(q0)[last] < vhalf and v(q1)[last] < vhalf
  let low0 = 1
  let low1 = 1
  delete all
  stop when v(q0) > $&vhalf when v(q1) > $&vhalf
  resume
  let check = check_from + 1n * ceil((time[length(time) - 1] - check_from) / 1n)
  if check < check_to
    delete all
    stop when time > $&check
    resume
  end
end
while check < check_to
  let last = length(time) - 1
  if v(q0)[last] < vhalf
    let low0 = 1
    let held0 = 0
  else
    if low0 > 0
      let held0 = held0 + 1
    end
  end
  if v(q1)[last] < vhalf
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
if settled = 0 and time[length(time) - 1] < check_to
  delete all
  resume
end

* MEASURES
let tstop_s = time[length(time) - 1]
print tstop_s
meas tran tflip0 when v(q0)=$&vhalf rise=last
meas tran tflip1 when v(q1)=$&vhalf rise=last

* Sampler 0 decides on the ck edge before the ckb edge that moves q0, sampler 1 on the
* ckb edge just before q1 moves. Vref is its mean over the 10 ns before the decision.
let tsample0 = tflip0 - 0.8n
let tsample1 = tflip1 - 0.3n
meas tran threshold0_v find v(din) at=$&tsample0
meas tran threshold1_v find v(din) at=$&tsample1
let tbefore0 = tsample0 - 10n
let tbefore1 = tsample1 - 10n
meas tran vref0_v avg v(vref0) from=$&tbefore0 to=$&tsample0
meas tran vref1_v avg v(vref1) from=$&tbefore1 to=$&tsample1
.endc
.end
