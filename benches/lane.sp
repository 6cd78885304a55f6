electrolane lane on transistors, PRBS7 with odd-mode neighbours
.include header.spice
.include cells.spice
.param mode=1 trelease=4.25n tstop=200n spine_load=155f
.param bit_sela0=0 bit_sela1=0 bit_sela2=0 bit_sela3=0 bit_sela4=0 bit_sela5=0 bit_sela6=0
.param bit_selb0=0 bit_selb1=0 bit_selb2=0 bit_selb3=0 bit_selb4=0 bit_selb5=0 bit_selb6=0
.param bit_vclk0=0 bit_vclk1=0 bit_vclk2=0 bit_vclk3=0 bit_vclk4=0 bit_vclk5=0 bit_vclk6=0
.param bit_code0=0 bit_code1=0 bit_code2=0 bit_code3=0 bit_code4=0 bit_code5=0 bit_code6=0 bit_coarse=0
.include params.spice
.csparam mode={mode}
.include nodeset.spice
.include lane/tx_clocks.spice
.include lane/serializer.spice
.include lane/lane_tx.spice
.include lane/clock_tx.spice
.include lane/clock_rx.spice
.include lane/lane_rx.spice
.include channel_data.spice

* SUPPLIES
* The victim lane, the shared blocks and the neighbours draw from their own sources, so
* that energy per bit counts this lane and a sixteenth of the shared blocks. The victim's
* receiver has a source of its own, whose clocked part stands for the spare's receiver.
vlane vdd_lane 0 {vdd}
vlane_rx vdd_lane_rx 0 {vdd}
vshared vdd_shared 0 {vdd}
vneighbour vdd_neighbour 0 {vdd}

* BENCH CLOCK, RESET AND REFERENCE CURRENT
vckin ckin_source 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rckin ckin_source ckin 50
vrstb rstb_source 0 pwl(0 0 {trelease} 0 {trelease+80p} {vdd})
rrstb rstb_source rstb 200
iref vdd_shared iref 20u
rref vdd_shared iref 1meg

* TX CLOCKS, SHARED BY 18 LANES
* 16 data lanes, the spare and the clock lane. The victim, the last stages of its neighbours and of
* the clock lane's neighbours, and the clock lane are built, and the load holds the rest, the spare's
* serializer and last stage among them.
xclocks ckin rstb ck ckb ck2 ck2b ck4 ck4b ck8 vdd_shared 0 tx_clocks
xclockload ck ckb ck2 ck2b ck4 ck4b ck8 vdd_shared 0 tx_clock_load last=12 lanes=16

* VICTIM AND NEIGHBOURS
xvictim_tx d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b victim_tx_pad vdd_lane 0 lane_tx
* The neighbours send the inverted victim bits from their last stages (odd mode).
xleft_tx a0 a1 ck ckb left_tx_pad vdd_neighbour 0 aggressor_tx
xright_tx b0 b1 ck ckb right_tx_pad vdd_neighbour 0 aggressor_tx
xline victim_tx_pad left_tx_pad right_tx_pad victim_rx_pad left_rx_pad right_rx_pad 0 channel_data
* Each neighbour's receiver pad holds its secondary as the victim's does, so that the pads load
* the coupled line alike.
xleft_pad left_rx_pad vdd_neighbour 0 pad_esd
xleft_term left_rx_pad 0 rx_term
xleft_secondary left_rx_pad left_gate vdd_neighbour 0 esd_secondary w=2u
xright_pad right_rx_pad vdd_neighbour 0 pad_esd
xright_term right_rx_pad 0 rx_term
xright_secondary right_rx_pad right_gate vdd_neighbour 0 esd_secondary w=2u

* SUPPLY CLAMPS
* One clamp a die, on the shared supply, so that energy per bit counts a sixteenth of each.
xclamp_tx vdd_shared 0 esd_clamp
xclamp_rx vdd_shared 0 esd_clamp

* FORWARDED CLOCK
* The clock line is a line of the coupled channel. Its neighbours are data lanes, which send the
* victim's own bits, as every lane does in training from one generator.
xclock_tx ck ckb clock_tx_pad vdd_shared 0 clock_tx
xclock_left_tx e0 e1 ck ckb clock_left_tx_pad vdd_neighbour 0 aggressor_tx
xclock_right_tx g0 g1 ck ckb clock_right_tx_pad vdd_neighbour 0 aggressor_tx
xclock_line clock_tx_pad clock_left_tx_pad clock_right_tx_pad clock_rx_pad clock_left_rx_pad clock_right_rx_pad 0
+ channel_data
xclock_left_pad clock_left_rx_pad vdd_neighbour 0 pad_esd
xclock_left_term clock_left_rx_pad 0 rx_term
xclock_left_wire clock_left_rx_pad 0 cparasitic c=15f
xclock_left_secondary clock_left_rx_pad clock_left_gate vdd_neighbour 0 esd_secondary w=2u
xclock_right_pad clock_right_rx_pad vdd_neighbour 0 pad_esd
xclock_right_term clock_right_rx_pad 0 rx_term
xclock_right_wire clock_right_rx_pad 0 cparasitic c=15f
xclock_right_secondary clock_right_rx_pad clock_right_gate vdd_neighbour 0 esd_secondary w=2u
xclock_rx clock_rx_pad vrefclk pbias rx_ck rx_ckb vdd_shared 0 clock_rx
xbias iref nbias pbias vdd_shared 0 rx_bias
xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96
+ tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124
+ tap125 tap126 tap127 vdd_shared 0 vref_ladder
xvrefclk tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96
+ tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124
+ tap125 tap126 tap127 vclk0 vclk1 vclk2 vclk3 vclk4 vclk5 vclk6 vrefclk vdd_shared 0 vref_mux
vvclk0 vclk0 0 {bit_vclk0}
vvclk1 vclk1 0 {bit_vclk1}
vvclk2 vclk2 0 {bit_vclk2}
vvclk3 vclk3 0 {bit_vclk3}
vvclk4 vclk4 0 {bit_vclk4}
vvclk5 vclk5 0 {bit_vclk5}
vvclk6 vclk6 0 {bit_vclk6}

* SPINE WITH THE INPUTS OF 16 OTHER LANES
* spine_load holds 15 data lanes and the spare, 10 fF of deskew input each.
xspine rx_ck rx_ckb spine_ck spine_ckb vdd_shared 0 rx_clkdist
xspine_load spine_ck 0 cparasitic c={spine_load}
xspine_loadb spine_ckb 0 cparasitic c={spine_load}

* VICTIM RECEIVER
xvictim_rx victim_rx_pad tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61
+ tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77
+ tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93
+ tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108
+ tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122
+ tap123 tap124 tap125 tap126 tap127 sela0 sela1 sela2 sela3 sela4 sela5 sela6 selb0 selb1 selb2
+ selb3 selb4 selb5 selb6 code0 code1 code2 code3 code4 code5 code6 coarse spine_ck spine_ckb rstb q0 q1
+ q2 q3 q4 q5 q6 q7 rx_ck4 vdd_lane_rx 0 lane_rx
vsela0 sela0 0 {bit_sela0}
vsela1 sela1 0 {bit_sela1}
vsela2 sela2 0 {bit_sela2}
vsela3 sela3 0 {bit_sela3}
vsela4 sela4 0 {bit_sela4}
vsela5 sela5 0 {bit_sela5}
vsela6 sela6 0 {bit_sela6}
vselb0 selb0 0 {bit_selb0}
vselb1 selb1 0 {bit_selb1}
vselb2 selb2 0 {bit_selb2}
vselb3 selb3 0 {bit_selb3}
vselb4 selb4 0 {bit_selb4}
vselb5 selb5 0 {bit_selb5}
vselb6 selb6 0 {bit_selb6}
vcode0 code0 0 {bit_code0}
vcode1 code1 0 {bit_code1}
vcode2 code2 0 {bit_code2}
vcode3 code3 0 {bit_code3}
vcode4 code4 0 {bit_code4}
vcode5 code5 0 {bit_code5}
vcode6 code6 0 {bit_code6}
vcoarse coarse 0 {bit_coarse}

.tran 5p {tstop} 0 20p
* Only what wrdata writes is kept, which holds the run's memory near 0.2 GB instead of 1.5 GB
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(rx_ck4) v(victim_rx_pad) i(vlane) i(vlane_rx) i(vshared)
.save v(xvictim_rx.xback.xsampler.reset0) v(xvictim_rx.xback.xsampler.reset1) v(clock_rx_pad)
.control
* Mode 0 finds the operating point with the default solver and writes it for the KLU run,
* because KLU's own gmin and source stepping do not converge on the whole lane. Gmin stepping
* fails on the lane at tt and ss after most of the run's operating point time, so it goes
* straight to source stepping, which finds the same point there.
if mode = 0
  option gminsteps=0
  op
  wrnodev lane_op.txt
  quit
end
option klu
run
let ilane = -i(vlane)
let ilane_rx = -i(vlane_rx)
let ishared = -i(vshared)
wrdata lane.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(rx_ck4) v(victim_rx_pad) ilane ilane_rx ishared v(xvictim_rx.xback.xsampler.reset0) v(xvictim_rx.xback.xsampler.reset1) v(clock_rx_pad)
.endc
.end
