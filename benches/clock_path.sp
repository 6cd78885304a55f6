sampler clock against the data edges at the pad
.include header.spice
.include cells.spice
.param mode=1 vmid=0.28
.param bit_vclk0=0 bit_vclk1=0 bit_vclk2=0 bit_vclk3=0 bit_vclk4=0 bit_vclk5=0 bit_vclk6=0
.param bit_code0=0 bit_code1=0 bit_code2=0 bit_code3=0 bit_code4=0 bit_code5=0 bit_code6=0 bit_coarse=0
.param spine_load=160f
.param rx_vdd={vdd}
.param settle=14n window=6n
.include params.spice
.csparam mode={mode}
.csparam vmid={vmid}
.csparam rx_supply={rx_vdd}
.csparam settle={settle}
.include nodeset.spice
.include lane/tx_clocks.spice
.include lane/clock_tx.spice
.include lane/clock_rx.spice
.include channel_data.spice

* SUPPLIES
* rx_vdd feeds every block of the RX die, its pads' ESD diodes and the bench's
* reference current. The TX die stays at the corner's supply.
vdda vdda 0 {vdd}
vddr vddr 0 {rx_vdd}

* BENCH CLOCK, RESET AND REFERENCE CURRENT
vckin ckin_source 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rckin ckin_source ckin 50
vrstb rstb_source 0 pwl(0 0 4.25n 0 4.35n {vdd})
rrstb rstb_source rstb 1k
iref vddr iref 20u
rref vddr iref 1meg

* TX CLOCKS
xclocks ckin rstb ck ckb ck2 ck2b ck4 ck4b ck8 vdda 0 tx_clocks
* The clock lane and the data line's last stage are built. The load holds the last stages of the
* other 15 data lanes and the spare, and all 17 serializers.
xclockload ck ckb ck2 ck2b ck4 ck4b ck8 vdda 0 tx_clock_load last=16 lanes=17

* FORWARDED CLOCK
xclock_tx ck ckb clock_tx_pad vdda 0 clock_tx
* The clock line is a line of the coupled channel. Its neighbours hold still, so the followed edge
* carries no crosstalk, the middle of the three cases that the neighbours' data gives.
xclock_left_tx 0 clock_left_tx_pad vdda 0 tx_driver
xclock_right_tx 0 clock_right_tx_pad vdda 0 tx_driver
xclock_left_tx_pad clock_left_tx_pad vdda 0 pad_esd
xclock_right_tx_pad clock_right_tx_pad vdda 0 pad_esd
xclock_line clock_tx_pad clock_left_tx_pad clock_right_tx_pad clock_rx_pad clock_left_rx_pad clock_right_rx_pad 0
+ channel_data
xclock_left_pad clock_left_rx_pad vddr 0 pad_esd
xclock_left_term clock_left_rx_pad 0 rx_term
xclock_left_wire clock_left_rx_pad 0 cparasitic c=15f
xclock_left_secondary clock_left_rx_pad clock_left_gate vddr 0 esd_secondary w=2u
xclock_right_pad clock_right_rx_pad vddr 0 pad_esd
xclock_right_term clock_right_rx_pad 0 rx_term
xclock_right_wire clock_right_rx_pad 0 cparasitic c=15f
xclock_right_secondary clock_right_rx_pad clock_right_gate vddr 0 esd_secondary w=2u
xclock_rx clock_rx_pad vrefclk pbias rx_ck rx_ckb vddr 0 clock_rx
xbias iref nbias pbias vddr 0 rx_bias
xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96
+ tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124
+ tap125 tap126 tap127 vddr 0 vref_ladder
xvrefclk tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96
+ tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124
+ tap125 tap126 tap127 vclk0 vclk1 vclk2 vclk3 vclk4 vclk5 vclk6 vrefclk vddr 0 vref_mux
vvclk0 vclk0 0 {bit_vclk0}
vvclk1 vclk1 0 {bit_vclk1}
vvclk2 vclk2 0 {bit_vclk2}
vvclk3 vclk3 0 {bit_vclk3}
vvclk4 vclk4 0 {bit_vclk4}
vvclk5 vclk5 0 {bit_vclk5}
vvclk6 vclk6 0 {bit_vclk6}

* SPINE, 16 OTHER DESKEW INPUTS AND THIS LANE
* spine_load holds 15 data lanes and the spare, 10 fF of deskew input each.
xspine rx_ck rx_ckb spine_ck spine_ckb vddr 0 rx_clkdist
xspine_load spine_ck 0 cparasitic c={spine_load}
xspine_loadb spine_ckb 0 cparasitic c={spine_load}
xdeskew spine_ck spine_ckb code0 code1 code2 code3 code4 code5 code6 coarse lane_ck lane_ckb vddr 0 deskew
vcode0 code0 0 {bit_code0}
vcode1 code1 0 {bit_code1}
vcode2 code2 0 {bit_code2}
vcode3 code3 0 {bit_code3}
vcode4 code4 0 {bit_code4}
vcode5 code5 0 {bit_code5}
vcode6 code6 0 {bit_code6}
vcoarse coarse 0 {bit_coarse}
xsecondary data_rx_pad data_gate vddr 0 esd_secondary w=2u
xvref0_twin vrefclk vref0_gate vddr 0 esd_secondary w=2u
xvref1_twin vrefclk vref1_gate vddr 0 esd_secondary w=2u
xsampler data_gate vref0_gate vref1_gate lane_ck lane_ckb q0 q1 vddr 0 sampler_pair
xdivider lane_ck lane_ckb rstb ck2_rx ck2b_rx ck4_rx ck4b_rx vddr 0 rx_clkdiv

* DATA LINE SENDING 1010, NEIGHBOURS QUIET
xdata_tx ck ckb data_tx_pad vdda 0 clock_tx
xleft_tx 0 left_tx_pad vdda 0 tx_driver
xright_tx 0 right_tx_pad vdda 0 tx_driver
xleft_pad left_tx_pad vdda 0 pad_esd
xright_pad right_tx_pad vdda 0 pad_esd
xline data_tx_pad left_tx_pad right_tx_pad data_rx_pad left_rx_pad right_rx_pad 0 channel_data
xdata_pad data_rx_pad vddr 0 pad_esd
xdata_term data_rx_pad 0 rx_term
xleft_rx left_rx_pad vddr 0 pad_esd
xleft_term left_rx_pad 0 rx_term
xleft_secondary left_rx_pad left_gate vddr 0 esd_secondary w=2u
xright_rx right_rx_pad vddr 0 pad_esd
xright_term right_rx_pad 0 rx_term
xright_secondary right_rx_pad right_gate vddr 0 esd_secondary w=2u

* MEASURED WINDOW
* From the DC start the sampling edges still move after 14 ns, by 0.7 ps up to 18 ns at
* tt and 0.8 ps at ss, and the clock Vref still drifts by about 0.02 mV a ns. The settling
* time stays an even count of ns, since the edges differ by about 1 ps between odd and
* even ns.
* At ss and 1.14 V the followed edges end 3.6 ns into the 6 ns window.
.save v(data_rx_pad) v(clock_rx_pad) v(xsampler.reset0) v(xsampler.reset1)
.save v(rx_ck) v(spine_ck) v(lane_ck) v(xdeskew.am) v(rx_ckb) v(spine_ckb) v(lane_ckb) v(xdeskew.bm)
.save v(xdeskew.a0) v(xdeskew.a1) v(xdeskew.a2) v(xdeskew.a3) v(xdeskew.a4) v(xdeskew.a5) v(xdeskew.a6) v(xdeskew.a7) v(xdeskew.a8) v(xdeskew.a9) v(xdeskew.a10)
.save v(xdeskew.a11) v(xdeskew.a12) v(xdeskew.a13) v(xdeskew.a14) v(xdeskew.a15) v(xdeskew.a16) v(xdeskew.a17) v(xdeskew.a18) v(xdeskew.a19) v(xdeskew.a20)
.save v(xdeskew.a21) v(xdeskew.a22) v(xdeskew.a23) v(xdeskew.a24) v(xdeskew.a25) v(xdeskew.a26) v(xdeskew.a27) v(xdeskew.a28) v(xdeskew.a29) v(xdeskew.a30)
.save v(xdeskew.b0) v(xdeskew.b1) v(xdeskew.b2) v(xdeskew.b3) v(xdeskew.b4) v(xdeskew.b5) v(xdeskew.b6) v(xdeskew.b7) v(xdeskew.b8) v(xdeskew.b9) v(xdeskew.b10)
.save v(xdeskew.b11) v(xdeskew.b12) v(xdeskew.b13) v(xdeskew.b14) v(xdeskew.b15) v(xdeskew.b16) v(xdeskew.b17) v(xdeskew.b18) v(xdeskew.b19) v(xdeskew.b20)
.save v(xdeskew.b21) v(xdeskew.b22) v(xdeskew.b23) v(xdeskew.b24) v(xdeskew.b25) v(xdeskew.b26) v(xdeskew.b27) v(xdeskew.b28) v(xdeskew.b29) v(xdeskew.b30)
.tran 5p {settle+window} 0 10p
.meas tran tedge when v(data_rx_pad)={vmid} rise=1 td={settle}
.meas tran tsample when v(xsampler.reset0)={rx_vdd/2} fall=1 td={settle}
.meas tran tnext when v(xsampler.reset0)={rx_vdd/2} fall=2 td={settle}
.meas tran tsample1 when v(xsampler.reset1)={rx_vdd/2} fall=1 td={settle}

.control
* Mode 0 finds the operating point with the default solver for the KLU run, whose own
* start-up does not converge with the channel and Vref ladders in the deck.
if mode = 0
  op
  wrnodev clock_path_op.txt
  quit
end
option klu
run

* EDGE FOLLOWED TO EACH SAMPLER
* At low supply and a high code the delay from the clock pad to a sampling
* edge moves by about half a clock period over the supply span, which the
* periodic edges above cannot tell from the opposite move. The first rise of
* the clock pad through vmid after the settling time is therefore followed
* node by node through the amplifier, spine and deskew cell at coarse 0 to the
* fall of each sampler's reset, and a node later than a clock period after the
* one before fails the run.
let half = rx_supply / 2
let failed = 0
let tpad = -1
meas tran tpad when v(clock_rx_pad)=$&vmid rise=1 td=$&settle
if tpad < 0
  let failed = 1
end
let path = 0
while path < 2
  let from = tpad
  let stage = -2
  while stage <= 33
    let cross = -1
    if path = 0
      if stage = -2
        meas tran cross when v(rx_ck)=$&half cross=1 td=$&from
      end
      if stage = -1
        meas tran cross when v(spine_ck)=$&half cross=1 td=$&from
      end
      if stage >= 0
        if stage <= 30
          meas tran cross when v(xdeskew.a$&stage)=$&half cross=1 td=$&from
        end
      end
      if stage = 31
        meas tran cross when v(xdeskew.am)=$&half cross=1 td=$&from
      end
      if stage = 32
        meas tran cross when v(lane_ck)=$&half cross=1 td=$&from
      end
      if stage = 33
        meas tran cross when v(xsampler.reset0)=$&half fall=1 td=$&from
      end
    else
      if stage = -2
        meas tran cross when v(rx_ckb)=$&half cross=1 td=$&from
      end
      if stage = -1
        meas tran cross when v(spine_ckb)=$&half cross=1 td=$&from
      end
      if stage >= 0
        if stage <= 30
          meas tran cross when v(xdeskew.b$&stage)=$&half cross=1 td=$&from
        end
      end
      if stage = 31
        meas tran cross when v(xdeskew.bm)=$&half cross=1 td=$&from
      end
      if stage = 32
        meas tran cross when v(lane_ckb)=$&half cross=1 td=$&from
      end
      if stage = 33
        meas tran cross when v(xsampler.reset1)=$&half fall=1 td=$&from
      end
    end
    if cross <= from
      let failed = 1
    end
    if cross - from > 1n
      let failed = 1
    end
    let from = cross
    let stage = stage + 1
  end
  if failed = 0
    let follow_ps = 1e12 * (from - tpad)
    echo "follow_ps_$&path = $&follow_ps"
  end
  let path = path + 1
end
if failed = 0
  let tedge_pad = -1
  meas tran tedge_pad when v(data_rx_pad)=$&vmid rise=1 td=$&settle
  if tedge_pad < 0
    let failed = 1
  end
end
if failed = 0
  let pad_ps = 1e12 * (tpad - tedge_pad)
  echo "clock_pad_after_edge_ps = $&pad_ps"
else
  echo "follow_ps failed"
end
.endc
.end
