deskew delay over a chunk of codes
* stages counts the loaded nodes s1 to sN of the cell, which the edge trace follows.
.param first=0 count=128 drift=0 stages=32
.include header.spice
.include cells.spice
.include params.spice
.csparam first={first}
.csparam count={count}
.csparam drift={drift}
.csparam stages={stages}
.csparam level={vdd}

* FIFTEEN OTHER LANES
* Each lane's front end is one inverter a phase into the first loaded stage, so one inverter at
* m=15 with fifteen such gates on its output stands for the other lanes.
.subckt deskew_inputs ck ckb vdd vss lanes=15
XWin ck vss cparasitic c={3f*lanes} $ 20 um pin to input gate per lane
XWinb ckb vss cparasitic c={3f*lanes} $ 20 um pin to input gate per lane
XMPin f ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m={lanes}
XMNin f ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m={lanes}
XMPinb fb ckb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m={lanes}
XMNinb fb ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m={lanes}
XWf f vss cparasitic c={8f*lanes} $ first loaded stage gate and wire per lane
XWfb fb vss cparasitic c={8f*lanes} $ dummy load per lane
.ends deskew_inputs

* SAMPLER PAIR AND DIVIDER INPUTS
* Both inputs are inverters of 4/2 um, so one inverter at m=2 with twice the output wire stands
* for them.
.subckt clock_loads ck vdd vss
XW ck vss cparasitic c=20f $ 130 um to the sampler pair and divider
XMP q ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
XMN q ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=2
XWq q vss cparasitic c=10f
.ends clock_loads

* SUPPLY
Vsupply vdd 0 {vdd}

* CLOCK AMPLIFIER THROUGH THE SPINE
Vck src 0 pulse(0 {vdd} 0.1n 60p 60p 440p 1n)
Vckb srcb 0 pulse({vdd} 0 0.1n 60p 60p 440p 1n)
Rck src in 50
Rckb srcb inb 50
Xspine in inb ck ckb vdd 0 rx_clkdist
Xothers ck ckb vdd 0 deskew_inputs lanes=15

* CODE FROM THE LOGIC
Vcode0 cs0 0 0
Vcode1 cs1 0 0
Vcode2 cs2 0 0
Vcode3 cs3 0 0
Vcode4 cs4 0 0
Vcode5 cs5 0 0
Vcode6 cs6 0 0
Rcode0 cs0 code0 1k
Rcode1 cs1 code1 1k
Rcode2 cs2 code2 1k
Rcode3 cs3 code3 1k
Rcode4 cs4 code4 1k
Rcode5 cs5 code5 1k
Rcode6 cs6 code6 1k

Xdeskew ck ckb code0 code1 code2 code3 code4 code5 code6 cko ckob vdd 0 deskew
Xloadp cko vdd 0 clock_loads
Xloadn ckob vdd 0 clock_loads

.control
set noaskquit
let delays = vector(128)
let duties = vector(128)
let last = first + count - 1

* CODE SWEEP
* Every code starts from its own operating point and is timed on the fourth rising edge of ck, three
* full cycles after the start. That edge is followed node by node down the chain to cko, so a
* pulse lost on the way shows as a stage slower than 400 ps and fails the code instead of
* reading one period off. The cko edge must also follow a full-swing cycle of 1 ns.
let code = first
let reach = 8e-9
while code le last
  let rest = code
  let bit = 0
  while bit lt 7
    let value = (rest - 2 * floor(rest / 2)) * level
    alter vcode$&bit dc = $&value
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  destroy all
  tran 10p $&reach
  let half = 0.5 * level
  meas tran tin3 when v(ck)=$&half rise=4
  meas tran tinf2 when v(ck)=$&half fall=3

  let from = tin3
  let slowest = 0
  let stage = 0
  while stage le stages
    meas tran cross when v(xdeskew.s$&stage)=$&half cross=1 td=$&from
    if stage gt 0
      if cross - from gt slowest
        let slowest = cross - from
      end
    end
    let from = cross
    let stage = stage + 1
  end
  meas tran tout when v(cko)=$&half rise=1 td=$&from

  let from = tout - 1.2e-9
  meas tran tprevious when v(cko)=$&half rise=1 td=$&from
  meas tran tfall when v(cko)=$&half fall=1 td=$&tprevious
  meas tran top max v(cko) from=$&tprevious to=$&tfall
  meas tran bottom min v(cko) from=$&tfall to=$&tout
  let delay = tout - tin3
  let period = tout - tprevious
  let full = (top gt 0.95 * level) and (bottom lt 0.05 * level)
  if (abs(period - 1e-9) lt 30e-12) and (slowest lt 400e-12) and full
    let delays[$&code] = delay
    let duties[$&code] = (tin3 - tinf2) - (tout - tfall)
    let delay_ps = 1e12 * delay
    let duty_ps = 1e12 * duties[$&code]
    echo "delay_$&code = $&delay_ps"
    echo "duty_ps_$&code = $&duty_ps"
  else
    echo "delay_$&code = failed"
  end

  if code = 127
    let stage_ps = 1e12 * slowest
    echo "stage_delay_max_ps = $&stage_ps"
    let low = 0.2 * level
    let high = 0.8 * level
    let from = tout - 300e-12
    meas tran t20 when v(cko)=$&low rise=1 td=$&from
    meas tran t80 when v(cko)=$&high rise=1 td=$&from
    let rise_ps = 1e12 * (t80 - t20)
    echo "cko_rise_2080_ps = $&rise_ps"
  end
  let reach = tin3 + delay + 300e-12
  let code = code + 1
end

* FIGURES OVER ALL CODES
if (first eq 0) and (count eq 128)
  let largest = 0
  let smallest = 1
  let index = 1
  while index lt 128
    let stepsize = delays[$&index] - delays[$&index - 1]
    if stepsize gt largest
      let largest = stepsize
    end
    if stepsize lt smallest
      let smallest = stepsize
    end
    let index = index + 1
  end
  let deskew_step_ps = 1e12 * largest
  let deskew_min_step_ps = 1e12 * smallest
  let deskew_range_ps = 1e12 * (delays[127] - delays[0])
  let duty_change_ps = 1e12 * (vecmax(duties) - vecmin(duties))
  echo "deskew_step_ps = $&deskew_step_ps"
  echo "deskew_min_step_ps = $&deskew_min_step_ps"
  echo "deskew_range_ps = $&deskew_range_ps"
  echo "duty_change_ps = $&duty_change_ps"
end

* SUPPLY DRIFT AFTER TRAINING
* Delay at 1.14 V less delay at 1.26 V for the same code, clock and code levels following the supply.
if drift = 1
  let drift_codes = vector(3)
  let drift_codes[1] = 64
  let drift_codes[2] = 127
  let supplies = vector(2)
  let slot = 0
  while slot lt 3
    let code = drift_codes[$&slot]
    let supply = 1.14
    let pass = 0
    while pass lt 2
      alter vsupply dc = $&supply
      alter @vck[pulse] = [ 0 $&supply 0.1n 60p 60p 440p 1n ]
      alter @vckb[pulse] = [ $&supply 0 0.1n 60p 60p 440p 1n ]
      let rest = code
      let bit = 0
      while bit lt 7
        let value = (rest - 2 * floor(rest / 2)) * supply
        alter vcode$&bit dc = $&value
        let rest = floor(rest / 2)
        let bit = bit + 1
      end
      destroy all
      tran 10p 8n
      let half = 0.5 * supply
      meas tran tin3 when v(ck)=$&half rise=4
      let from = tin3
      let slowest = 0
      let stage = 0
      while stage le stages
        meas tran cross when v(xdeskew.s$&stage)=$&half cross=1 td=$&from
        if stage gt 0
          if cross - from gt slowest
            let slowest = cross - from
          end
        end
        let from = cross
        let stage = stage + 1
      end
      meas tran tout when v(cko)=$&half rise=1 td=$&from
      let delay = tout - tin3
      if slowest gt 400e-12
        echo "delay_drift_ps_code$&code = failed"
      end
      let supplies[$&pass] = delay
      let supply = 1.26
      let pass = pass + 1
    end
    let drift_ps = 1e12 * (supplies[0] - supplies[1])
    echo "delay_drift_ps_code$&code = $&drift_ps"
    let slot = slot + 1
  end
end
.endc
.end
