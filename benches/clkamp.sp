Forwarded clock amplifier against a trained vrefclk
.include header.spice
.include cells.spice
.param voc={vdd*50/108} clock_amplitude=0.35
.param sel0v=0 sel1v=0 sel2v=0 sel3v=0 sel4v=0 sel5v=0 sel6v=0
.include params.spice
.option klu
.include lane/clock_rx.spice

* SUPPLIES
Vamp vdda 0 {vdd}
Vbias vddb 0 {vdd}
Vladder vddl 0 {vdd}
Vload vddo 0 {vdd}

* REFERENCE CURRENT
Iref vddb iref 20u
Rref vddb iref 1meg

* FORWARDED CLOCK
* Open-circuit wave behind 50 ohm, so the pad sees half of it on the 50 ohm termination.
Vclock clocksource 0 SIN({voc} {clock_amplitude} 1G 0 0 0)
Rclock clocksource pad 50

* VREFCLK CODE
Vsel0 selsource0 0 {sel0v*vdd}
Vsel1 selsource1 0 {sel1v*vdd}
Vsel2 selsource2 0 {sel2v*vdd}
Vsel3 selsource3 0 {sel3v*vdd}
Vsel4 selsource4 0 {sel4v*vdd}
Vsel5 selsource5 0 {sel5v*vdd}
Vsel6 selsource6 0 {sel6v*vdd}
Rsel0 selsource0 sel0 1k
Rsel1 selsource1 sel1 1k
Rsel2 selsource2 sel2 1k
Rsel3 selsource3 sel3 1k
Rsel4 selsource4 sel4 1k
Rsel5 selsource5 sel5 1k
Rsel6 selsource6 sel6 1k

* RX FRONT
Xbias iref nbias pbias vddb 0 rx_bias
Xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 vddl 0 vref_ladder
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 sel0 sel1 sel2 sel3 sel4 sel5 sel6 vrefclk vddl 0 vref_mux
Xclock pad vrefclk pbias ck ckb vdda 0 clock_rx

* SPINE FIRST STAGE
XMloadckN ckload ck 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMloadckP ckload ck vddo vddo sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMloadckbN ckbload ckb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMloadckbP ckbload ckb vddo vddo sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XWck ck 0 cparasitic c=50f
XWckb ckb 0 cparasitic c=50f
XWckload ckload 0 cparasitic c=50f
XWckbload ckbload 0 cparasitic c=50f

.control
option noinit

* TRAINING
op
let half = v(vdda) / 2
set half = $&half
let mid = v(pad)
set mid = $&mid
let gain = v(pad) / (v(vdda) * 50 / 108)
set gain = $&gain
* Tap k of the ladder sits at vdd x (k + 8)/300, so the nearest code follows from the mid level.
let code = floor(v(pad) / v(vdda) * 300 - 8 + 0.5)
echo vrefclk_code = $&code
let bit0 = floor(code / 1) - 2 * floor(code / 2)
alterparam sel0v = $&bit0
let bit1 = floor(code / 2) - 2 * floor(code / 4)
alterparam sel1v = $&bit1
let bit2 = floor(code / 4) - 2 * floor(code / 8)
alterparam sel2v = $&bit2
let bit3 = floor(code / 8) - 2 * floor(code / 16)
alterparam sel3v = $&bit3
let bit4 = floor(code / 16) - 2 * floor(code / 32)
alterparam sel4v = $&bit4
let bit5 = floor(code / 32) - 2 * floor(code / 64)
alterparam sel5v = $&bit5
let bit6 = floor(code / 64) - 2 * floor(code / 128)
alterparam sel6v = $&bit6
reset
op
let vrefclk_error_mv = (v(vrefclk) - v(pad)) * 1e3
echo vrefclk_error_mv = $&vrefclk_error_mv
let vrefclk_volts = v(vrefclk)
set vrefclk = $&vrefclk_volts
echo pad_mid_v = $mid

* TRAINED
tran 2p 9n
meas tran padrise when v(pad)=$mid rise=1 from=6n
meas tran ckrise when v(ck)=$half rise=1 from=$&padrise
meas tran ckfall when v(ck)=$half fall=1 from=$&ckrise
meas tran cknext when v(ck)=$half rise=1 from=$&ckfall
meas tran ckbfall when v(ckb)=$half fall=1 from=$&padrise
meas tran ckbrise when v(ckb)=$half rise=1 from=$&ckbfall
meas tran ckbnext when v(ckb)=$half fall=1 from=$&ckbrise
let duty_ck = (ckfall - ckrise - (cknext - ckrise) / 2) * 1e12
let duty_ckb = (ckbnext - ckbrise - (ckbnext - ckbfall) / 2) * 1e12
let clkamp_delay_ps = (ckrise - padrise) * 1e12
meas tran padfall when v(pad)=$mid fall=1 from=$&padrise
meas tran ckfall2 when v(ck)=$half fall=1 from=$&padfall
let clkamp_delay_fall_ps = (ckfall2 - padfall) * 1e12
let clkamp_duty_error_ps = duty_ck
let clkamp_duty_error_ckb_ps = duty_ckb
let clkamp_period_ps = (cknext - ckrise) * 1e12
meas tran amp_average avg i(Vamp) from=6n to=9n
meas tran bias_average avg i(Vbias) from=6n to=9n
meas tran ladder_average avg i(Vladder) from=6n to=9n
meas tran load_average avg i(Vload) from=6n to=9n
let clkamp_current_ua = -amp_average * 1e6
let bias_current_ua = -bias_average * 1e6
let ladder_mux_current_ua = -ladder_average * 1e6
let load_current_ua = -load_average * 1e6
echo clkamp_delay_ps = $&clkamp_delay_ps
echo clkamp_delay_fall_ps = $&clkamp_delay_fall_ps
echo clkamp_duty_error_ps = $&clkamp_duty_error_ps
echo clkamp_duty_error_ckb_ps = $&clkamp_duty_error_ckb_ps
echo clkamp_period_ps = $&clkamp_period_ps
echo clkamp_current_ua = $&clkamp_current_ua
echo bias_current_ua = $&bias_current_ua
echo ladder_mux_current_ua = $&ladder_mux_current_ua
echo load_current_ua = $&load_current_ua
wrdata clkamp_wave v(pad) v(vrefclk) v(ck) v(ckb) v(xclock.xamp.outx) v(xclock.xamp.outy)

* VREFCLK 28 MV HIGH
let voc_shift = ($vrefclk - 0.028) / $gain
alterparam voc = $&voc_shift
reset
op
let vref_offset_p28_mv = (v(vrefclk) - v(pad)) * 1e3
echo vref_offset_p28_mv = $&vref_offset_p28_mv
let mid = v(pad)
set mid = $&mid
tran 2p 9n
meas tran padrise when v(pad)=$mid rise=1 from=6n
meas tran ckrise when v(ck)=$half rise=1 from=$&padrise
meas tran ckfall when v(ck)=$half fall=1 from=$&ckrise
meas tran cknext when v(ck)=$half rise=1 from=$&ckfall
meas tran ckbfall when v(ckb)=$half fall=1 from=$&padrise
meas tran ckbrise when v(ckb)=$half rise=1 from=$&ckbfall
meas tran ckbnext when v(ckb)=$half fall=1 from=$&ckbrise
let duty_ck = (ckfall - ckrise - (cknext - ckrise) / 2) * 1e12
let duty_ckb = (ckbnext - ckbrise - (ckbnext - ckbfall) / 2) * 1e12
let duty_error_vref_p28_ps = duty_ck
echo duty_error_vref_p28_ps = $&duty_error_vref_p28_ps

* VREFCLK 28 MV LOW
let voc_shift = ($vrefclk + 0.028) / $gain
alterparam voc = $&voc_shift
reset
op
let vref_offset_m28_mv = (v(vrefclk) - v(pad)) * 1e3
echo vref_offset_m28_mv = $&vref_offset_m28_mv
let mid = v(pad)
set mid = $&mid
tran 2p 9n
meas tran padrise when v(pad)=$mid rise=1 from=6n
meas tran ckrise when v(ck)=$half rise=1 from=$&padrise
meas tran ckfall when v(ck)=$half fall=1 from=$&ckrise
meas tran cknext when v(ck)=$half rise=1 from=$&ckfall
meas tran ckbfall when v(ckb)=$half fall=1 from=$&padrise
meas tran ckbrise when v(ckb)=$half rise=1 from=$&ckbfall
meas tran ckbnext when v(ckb)=$half fall=1 from=$&ckbrise
let duty_ck = (ckfall - ckrise - (cknext - ckrise) / 2) * 1e12
let duty_ckb = (ckbnext - ckbrise - (ckbnext - ckbfall) / 2) * 1e12
let duty_error_vref_m28_ps = duty_ck
echo duty_error_vref_m28_ps = $&duty_error_vref_m28_ps
.endc

.end
