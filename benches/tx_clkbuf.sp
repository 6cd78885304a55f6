tx_clocks with the clock load of 18 lanes, duty error and divider phases

.param trelease=4.46n tstop=16n
.include header.spice
.include cells.spice
.include params.spice
.option klu
.include lane/tx_clocks.spice

* SUPPLY
Vdd supply 0 {vdd}

* STIMULUS
* ckin crosses mid level rising at n + 0.5 ns, 50 ps edges behind 50 ohm.
Vckin ckin_src 0 PULSE(0 {vdd} 0.475n 50p 50p 450p 1n)
Rckin ckin_src ckin 50
Vrstb rstb_src 0 PWL(0 0 {trelease} 0 {trelease+80p} {vdd})
Rrstb rstb_src rstb 200

* CLOCKS AND LOAD
Xclocks ckin rstb ck ckb ck2 ck2b ck4 ck4b ck8 supply 0 tx_clocks
* 16 data lanes, the spare and the clock lane
Xload ck ckb ck2 ck2b ck4 ck4b ck8 supply 0 tx_clock_load last=18 lanes=17

.tran 2p {tstop} 0 2p

.control
run
let vmid = v(supply)[0] / 2
let vlow = v(supply)[0] * 0.2
let vhigh = v(supply)[0] * 0.8

* DUTY AND CROSSINGS, SIXTH CYCLE
meas tran ck_first when v(ck)=$&vmid rise=1
meas tran ck_high trig v(ck) val=$&vmid rise=6 targ v(ck) val=$&vmid fall=6
meas tran ck_period trig v(ck) val=$&vmid rise=6 targ v(ck) val=$&vmid rise=7
meas tran ckb_high trig v(ckb) val=$&vmid rise=6 targ v(ckb) val=$&vmid fall=7
meas tran ck_skew trig v(ck) val=$&vmid rise=6 targ v(ckb) val=$&vmid fall=6
meas tran ck_slew trig v(ck) val=$&vlow rise=6 targ v(ck) val=$&vhigh rise=6
let duty_error_ps = abs(2 * ck_high - ck_period) / 2 * 1e12
let ckb_duty_error_ps = abs(2 * ckb_high - ck_period) / 2 * 1e12
let ck_cross_skew_ps = ck_skew * 1e12
let ck_slew_ps = ck_slew * 1e12
print duty_error_ps ckb_duty_error_ps ck_cross_skew_ps ck_slew_ps

* DIVIDER PHASES AFTER RESET
meas tran ck2_first when v(ck2)=$&vmid rise=1
meas tran ck4_first when v(ck4)=$&vmid rise=1
meas tran ck8_first when v(ck8)=$&vmid rise=1
meas tran ck2_fall when v(ck2)=$&vmid fall=1
meas tran ck2b_rise when v(ck2b)=$&vmid rise=1
meas tran ck4_fall when v(ck4)=$&vmid fall=1
let ck4_rise_ns = ck4_first * 1e9
let ck2_rise_ns = ck2_first * 1e9
let ck8_rise_ns = ck8_first * 1e9
let ck2_delay_ps = (ck2_first - ck_first - floor((ck2_first - ck_first) / ck_period) * ck_period) * 1e12
let ck2_fall_delay_ps = (ck2_fall - ck_first - floor((ck2_fall - ck_first) / ck_period) * ck_period) * 1e12
let ck4_delay_ps = (ck4_first - ck2_first) * 1e12
let ck4_fall_delay_ps = (ck4_fall - ck2_first - floor((ck4_fall - ck2_first) / (2 * ck_period)) * 2 * ck_period) * 1e12
let ck2_skew_ps = (ck2b_rise - ck2_fall) * 1e12
print ck4_rise_ns ck2_rise_ns ck8_rise_ns ck2_delay_ps ck2_fall_delay_ps ck4_delay_ps ck4_fall_delay_ps ck2_skew_ps

* RESET RELEASE INSIDE CK LOW
meas tran release when v(rstb)=$&vmid rise=1
meas tran ck_fall_before when v(ck)=$&vmid fall=4
meas tran ck_rise_after when v(ck)=$&vmid rise=5
let release_after_fall_ps = (release - ck_fall_before) * 1e12
let release_before_rise_ps = (ck_rise_after - release) * 1e12
print release_after_fall_ps release_before_rise_ps

meas tran supply avg i(vdd) from=8n to=16n
let clocks_idd_ma = -supply * 1e3
print clocks_idd_ma
.endc

.end
