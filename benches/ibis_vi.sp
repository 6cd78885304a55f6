tx_driver and receiver pad V-I sweeps and pad capacitance for the IBIS models
.param level=0
.include header.spice
.include cells.spice
.include params.spice

* SUPPLY
Vdd supply 0 {vdd}

* DRIVER PAD
* The input is held by a source behind 200 ohm, the settled output of the last mux stage.
* The protection has supplies of its own, so that each diode's current is read at its rail.
Vin in_src 0 {level*vdd}
Rin in_src in 200
Xdriver in pad supply 0 tx_driver
Xesd pad tx_esd_vdd tx_esd_vss pad_esd
Vtx_esd_vdd tx_esd_vdd 0 {vdd}
Vtx_esd_vss tx_esd_vss 0 0
Vpad pad 0 dc {vdd/4} ac 1

* RECEIVER DATA PAD
* As in the lane: the data wire, then the secondary in front of the sampler pair, whose clocks
* follow the driver's level so that each sampler is seen once evaluating and once in reset.
* Vref sits 75 mV below the pad, half the smallest eye, so that the pair holds a decision
* rather than a balanced latch.
Xrx_esd rx rx_esd_vdd rx_esd_vss pad_esd
Xrx_term rx rx_esd_vss rx_term
XWrx rx 0 cparasitic c=15f $ 100 um from the pad to the samplers, as in the lane
Xrx_secondary rx rx_gate rx_esd_vdd rx_esd_vss esd_secondary w=2u
Xrx_vref0_twin vref vref0_gate supply 0 esd_secondary w=2u
Xrx_vref1_twin vref vref1_gate supply 0 esd_secondary w=2u
Xsampler rx_gate vref0_gate vref1_gate ck ckb q0 q1 supply 0 sampler_pair
Vrx_esd_vdd rx_esd_vdd 0 {vdd}
Vrx_esd_vss rx_esd_vss 0 0
Vrx rx 0 dc {vdd/4} ac 1

* SAMPLER INPUTS
Vvref vref_src 0 {vdd/4-0.075}
Rvref vref_src vref 1k
XChold vref 0 cap_cmim w=52u l=52u $ the multiplexer's 4.1 pF hold capacitor
Vck ck_src 0 {level*vdd}
Rck ck_src ck 200
Vckb ckb_src 0 {(1-level)*vdd}
Rckb ckb_src ckb 200

* RECEIVER CLOCK PAD
* The clock lane's pad with its 3.5 um secondary in front of the clock amplifier, biased as in
* the lane, and vrefclk 75 mV below the pad.
Xck_esd ckpad ck_esd_vdd ck_esd_vss pad_esd
Xck_term ckpad ck_esd_vss rx_term
XWckpad ckpad 0 cparasitic c=15f $ 100 um from the pad to the amplifier, as in the clock lane
Xck_secondary ckpad amplifier_in ck_esd_vdd ck_esd_vss esd_secondary w=3.5u
Xck_vref_twin vrefclk vrefclk_gate supply 0 esd_secondary w=3.5u
Xamplifier amplifier_in vrefclk_gate pbias ckout ckbout supply 0 rx_clkamp
Xbias iref nbias pbias supply 0 rx_bias
Iref supply iref 20u
Rref supply iref 1meg
Vvrefclk vrefclk_src 0 {vdd/4-0.075}
Rvrefclk vrefclk_src vrefclk 1k
XChold_clock vrefclk 0 cap_cmim w=52u l=52u $ the multiplexer's 4.1 pF hold capacitor
XWckout ckout 0 cparasitic c=50f $ the spine's first stage
XWckbout ckbout 0 cparasitic c=50f $ the spine's first stage
Vck_esd_vdd ck_esd_vdd 0 {vdd}
Vck_esd_vss ck_esd_vss 0 0
Vckpad ckpad 0 dc {vdd/4} ac 1

.control
set wr_singlescale
set wr_vecnames
set wr_precision=8

* DRIVER LOW AND HIGH
* The sweep spans every corner's -vdd to 2 vdd on both the ground and the supply scale.
alterparam level=0
reset
dc vpad -1.4 2.6 0.02
let pin = -i(vpad)
let gnd_clamp = i(vtx_esd_vss)
let power_clamp = i(vtx_esd_vdd)
wrdata ibis_vi_low.txt pin gnd_clamp power_clamp
alterparam level=1
reset
dc vpad -1.4 2.6 0.02
let pin = -i(vpad)
let gnd_clamp = i(vtx_esd_vss)
let power_clamp = i(vtx_esd_vdd)
wrdata ibis_vi_high.txt pin gnd_clamp power_clamp

* RECEIVER PADS
dc vrx -1.4 2.6 0.02
let pin = -i(vrx)
let gnd_clamp = i(vrx_esd_vss)
let power_clamp = i(vrx_esd_vdd)
wrdata ibis_vi_rx.txt pin gnd_clamp power_clamp
dc vckpad -1.4 2.6 0.02
let pin = -i(vckpad)
let gnd_clamp = i(vck_esd_vss)
let power_clamp = i(vck_esd_vdd)
wrdata ibis_vi_clock.txt pin gnd_clamp power_clamp

* PAD CAPACITANCE
* Every pad sits at the middle of the swing into 50 ohm to ground, the driver low and ck low,
* then the driver high and ck high.
alterparam level=0
reset
ac lin 1 1e9 1e9
let tx_low_cap = -imag(i(vpad)) / (2 * pi * 1e9)
let rx_low_cap = -imag(i(vrx)) / (2 * pi * 1e9)
let clock_cap = -imag(i(vckpad)) / (2 * pi * 1e9)
echo "tx_low_cap = $&tx_low_cap"
echo "rx_low_cap = $&rx_low_cap"
echo "clock_cap = $&clock_cap"
alterparam level=1
reset
ac lin 1 1e9 1e9
let tx_high_cap = -imag(i(vpad)) / (2 * pi * 1e9)
let rx_high_cap = -imag(i(vrx)) / (2 * pi * 1e9)
echo "tx_high_cap = $&tx_high_cap"
echo "rx_high_cap = $&rx_high_cap"
.endc

.end
