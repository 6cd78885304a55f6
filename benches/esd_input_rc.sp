esd_secondary into the sampler pair and the clock amplifier, pad to gate pole at the mid level
.include header.spice
.include cells.spice
.param vmid=0.28 cklevel=0 wclock=3.5u
.include params.spice

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
iref vdda iref 20u
rref vdda iref 1meg
xbias iref nbias pbias vdda 0 rx_bias

* SAMPLER PAIR
* The clocks are held, reset phase at cklevel=0 and evaluation at cklevel=1. Each Vref input
* passes through its twin of the data input's secondary from a 4 kohm tap with the mux's hold
* capacitor.
vdata data_source 0 dc {vmid} ac 1
rdata data_source data_pad 25 $ the pad's 50 ohm termination in parallel with the line
xdata_secondary data_pad sampler_in vdda 0 esd_secondary w=2u
vreference vref_source 0 {vmid}
rref_source vref_source vref 4k
xchold vref 0 cap_cmim w=52u l=52u
xvref0_twin vref vref0_in vdda 0 esd_secondary w=2u
xvref1_twin vref vref1_in vdda 0 esd_secondary w=2u
vck ck 0 {cklevel*vdd}
vckb ckb 0 {(1-cklevel)*vdd}
xsampler sampler_in vref0_in vref1_in ck ckb q0 q1 vdda 0 sampler_pair

* CLOCK AMPLIFIER
vclock clock_source 0 dc {vmid} ac 1
rclock clock_source clock_pad 25
xclock_secondary clock_pad amplifier_in vdda 0 esd_secondary w={wclock}
xclock_chold vref 0 cap_cmim w=52u l=52u
xclock_twin vref vrefclk_in vdda 0 esd_secondary w={wclock}
xamp amplifier_in vrefclk_in pbias amp_ck amp_ckb vdda 0 rx_clkamp

.control
ac dec 40 10meg 200g
let sampler_gain = db(v(sampler_in) / v(data_pad))
let clock_gain = db(v(amplifier_in) / v(clock_pad))
meas ac sampler_pole_hz when sampler_gain=-3
meas ac clock_pole_hz when clock_gain=-3
let cpad = imag(-i(vdata))
.endc
.end
