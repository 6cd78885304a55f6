deskew delay and CK to CKB spacing over a chunk of fine codes
* stages counts the loaded nodes a1 to aN (b1 to bN) of each path, and taps the coarse stages
* e1 to eK, which the edge trace follows. shift moves the ckb source against ck, in seconds.
.param first=0 count=128 coarse=0 stages=30 taps=6 shift=0 edge=2
.include header.spice
.include cells.spice
.include params.spice
* Each code's operating point comes from source stepping, about 90 to 190 Newton iterations
* against 310 to 420 for gmin stepping. The direct attempt always fails on a singular PSP noise node.
.option klu gminsteps=0
.csparam first={first}
.csparam edge={edge}
.csparam count={count}
.csparam coarse={coarse}
.csparam stages={stages}
.csparam taps={taps}
.csparam level={vdd}
.csparam start={max(shift, 0)}

* SIXTEEN OTHER LANES
* Each lane's front end is one inverter a phase into the first loaded stage, so one inverter at
* m=16 with sixteen such gates on its output stands for the other lanes, the spare among them.
.subckt deskew_inputs ck ckb vdd vss lanes=16
XWin ck vss cparasitic c={3f*lanes} $ 20 um pin to input gate per lane
XWinb ckb vss cparasitic c={3f*lanes} $ 20 um pin to input gate per lane
XMPin f ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m={lanes}
XMNin f ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m={lanes}
XMPinb fb ckb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m={lanes}
XMNinb fb ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m={lanes}
XWf f vss cparasitic c={8f*lanes} $ first loaded stage gate and wire per lane
XWfb fb vss cparasitic c={8f*lanes} $ first loaded stage gate and wire per lane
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
Vsupply vdda 0 {vdd}

* CLOCK AMPLIFIER THROUGH THE SPINE
Vck src 0 pulse(0 {vdd} {max(-shift, 0)} 60p 60p 440p 1n)
Vckb srcb 0 pulse({vdd} 0 {max(shift, 0)} 60p 60p 440p 1n)
Rck src in 50
Rckb srcb inb 50
Xspine in inb ck ckb vdda 0 rx_clkdist
Xothers ck ckb vdda 0 deskew_inputs lanes=16

* REGISTER BITS FROM THE LOGIC
Vcode0 cs0 0 0
Vcode1 cs1 0 0
Vcode2 cs2 0 0
Vcode3 cs3 0 0
Vcode4 cs4 0 0
Vcode5 cs5 0 0
Vcode6 cs6 0 0
Vcoarse csc 0 0
Rcode0 cs0 code0 1k
Rcode1 cs1 code1 1k
Rcode2 cs2 code2 1k
Rcode3 cs3 code3 1k
Rcode4 cs4 code4 1k
Rcode5 cs5 code5 1k
Rcode6 cs6 code6 1k
Rcoarse csc coarsebit 1k

Xdeskew ck ckb code0 code1 code2 code3 code4 code5 code6 coarsebit cko ckob vdda 0 deskew
Xloadp cko vdda 0 clock_loads
Xloadn ckob vdda 0 clock_loads

.control
set noaskquit
let delays = vector(128)
let spacings = vector(128)
let valid = vector(128)
let last = first + count - 1
let lost = 0
let supply = level

* TRACED NODES
set traced = ( v(ck) v(ckb) v(cko) v(ckob) v(xdeskew.am) v(xdeskew.bm) )
let stage = 0
while stage le stages
  set traced = ( $traced v(xdeskew.a$&stage) v(xdeskew.b$&stage) )
  let stage = stage + 1
end
let stage = 1
while stage le taps
  set traced = ( $traced v(xdeskew.ae$&stage) v(xdeskew.be$&stage) )
  let stage = stage + 1
end
save $traced

* ONE CODE AT THE PRESENT SUPPLY
* Every run starts from its own operating point. The rising edge of ck numbered edge (the second
* by default) and the next rising edge of ckb are followed node by node down their paths to cko
* and ckob, so a pulse lost on the way shows as a stage slower than 400 ps and fails the code
* instead of reading one period off. Both outputs must also close a full-swing cycle of 1 ns.
* A run ends 50 ps after the previous code's ckob edge. When cko or ckob has not yet risen as
* often as its input had by the traced edge, the code runs again over the whole first window, so
* a code far slower than its neighbour is still traced and never cut short.
let long = (edge + 5) * 1e-9 + 2e-9 * coarse
let reach = long
let code = first
while code le last
  let rest = code
  let bit = 0
  while bit lt 7
    let value = (rest - 2 * floor(rest / 2)) * supply
    alter vcode$&bit dc = $&value
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let value = coarse * supply
  alter vcoarse dc = $&value
  let half = 0.5 * supply
  let window = reach
  let tries = 0
  while tries lt 2
    destroy all
    tran 10p $&window
    meas tran tin when v(ck)=$&half rise=$&edge
    meas tran tinb when v(ckb)=$&half rise=1 td=$&tin

    * RISES SO FAR
    let points = length(time)
    let final = points - 1
    let before = points - 2
    let high = v(cko) gt $&half
    let risen = high[1,$&final] and not(high[0,$&before])
    let rises = floor(mean(risen) * final + 0.5)
    let highb = v(ckob) gt $&half
    let risenb = highb[1,$&final] and not(highb[0,$&before])
    let risesb = floor(mean(risenb) * final + 0.5)
    let input = v(ckb) gt $&half
    let early = time lt tinb
    let entered = input[1,$&final] and not(input[0,$&before]) and early[1,$&final]
    let wanted = floor(mean(entered) * final + 0.5) + 1
    if (rises ge edge) and (risesb ge wanted)
      let tries = 2
    else
      if window ge long
        let tries = 2
      else
        let window = long
        let tries = tries + 1
      end
    end
  end
  let slowest = 0
  let loaded = 0
  let good = 1

  meas tran tinfall when v(ck)=$&half fall=1 td=$&tin
  let path = 0
  while path lt 2
    if path = 0
      let from = tin
      let prefix = 0
    else
      let from = tinb
      let prefix = 1
    end
    let stage = 0
    let total = stages
    while stage le total
      if path = 0
        meas tran cross when v(xdeskew.a$&stage)=$&half cross=1 td=$&from
      else
        meas tran cross when v(xdeskew.b$&stage)=$&half cross=1 td=$&from
      end
      if stage gt 0
        if cross - from gt slowest
          let slowest = cross - from
        end
        if cross - from gt loaded
          let loaded = cross - from
        end
      end
      let from = cross
      let stage = stage + 1
    end
    if coarse = 1
      let stage = 1
      while stage le taps
        if path = 0
          meas tran cross when v(xdeskew.ae$&stage)=$&half cross=1 td=$&from
        else
          meas tran cross when v(xdeskew.be$&stage)=$&half cross=1 td=$&from
        end
        if cross - from gt slowest
          let slowest = cross - from
        end
        let from = cross
        let stage = stage + 1
      end
    end
    if path = 0
      meas tran cross when v(xdeskew.am)=$&half cross=1 td=$&from
      meas tran tout when v(cko)=$&half rise=1 td=$&cross
      if cross - from gt slowest
        let slowest = cross - from
      end
      if tout - cross gt slowest
        let slowest = tout - cross
      end
      let from = tout - 1.2e-9
      meas tran tprevious when v(cko)=$&half rise=1 td=$&from
      meas tran tfall when v(cko)=$&half fall=1 td=$&tprevious
      meas tran top max v(cko) from=$&tprevious to=$&tfall
      meas tran bottom min v(cko) from=$&tfall to=$&tout
      let period = tout - tprevious
      let high = tfall - tprevious
    else
      meas tran cross when v(xdeskew.bm)=$&half cross=1 td=$&from
      meas tran toutb when v(ckob)=$&half rise=1 td=$&cross
      if cross - from gt slowest
        let slowest = cross - from
      end
      if toutb - cross gt slowest
        let slowest = toutb - cross
      end
      let from = toutb - 1.2e-9
      meas tran tprevious when v(ckob)=$&half rise=1 td=$&from
      meas tran tfall when v(ckob)=$&half fall=1 td=$&tprevious
      meas tran top max v(ckob) from=$&tprevious to=$&tfall
      meas tran bottom min v(ckob) from=$&tfall to=$&toutb
      let period = toutb - tprevious
    end
    let full = (top gt 0.95 * supply) and (bottom lt 0.05 * supply)
    if (abs(period - 1e-9) gt 30e-12) or (full = 0)
      let good = 0
    end
    let path = path + 1
  end
  if slowest gt 400e-12
    let good = 0
  end

  let delay = tout - tin
  let spacing = toutb - tout
  let spacing_in = tinb - tin
  let delay_ps = 1e12 * delay
  let spacing_ps = 1e12 * spacing
  let error_ps = 1e12 * (spacing - spacing_in)
  let duty_ps = 1e12 * (high - (tinfall - tin))
  if good = 1
    let delays[$&code] = delay
    let spacings[$&code] = spacing - spacing_in
    let valid[$&code] = 1
    echo "delay_$&code = $&delay_ps"
    echo "spacing_ps_$&code = $&spacing_ps"
    echo "spacing_error_ps_$&code = $&error_ps"
    echo "duty_ps_$&code = $&duty_ps"
  else
    let lost = 1
    echo "delay_$&code = failed"
  end
  if code = 127
    let stage_ps = 1e12 * loaded
    echo "stage_delay_max_ps = $&stage_ps"
  end
  let reach = toutb + 50e-12
  let code = code + 1
end

* FIGURES OVER THE CHUNK
if lost = 0
  let worst = 0
  let index = first
  while index le last
    if abs(spacings[$&index]) gt abs(worst)
      let worst = spacings[$&index]
    end
    let index = index + 1
  end
  let worst_ps = 1e12 * worst
  echo "spacing_error_ps = $&worst_ps"
end
if (first eq 0) and (count eq 128) and (lost = 0)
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
  echo "deskew_step_ps = $&deskew_step_ps"
  echo "deskew_min_step_ps = $&deskew_min_step_ps"
  echo "deskew_range_ps = $&deskew_range_ps"
end
.endc
.end
